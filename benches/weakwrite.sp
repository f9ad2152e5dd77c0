* nutsa weak-cell write: two skewed cells written in the real wordline window of word 0

* Column 0 is the whole nutsa_column. Two extra cells hang on its bitlines and on wordline 0, each with all six
* devices set 3 sigma of threshold toward a failed write of its Q from one to zero: cell A has Q on BL's side, so
* writing 0 is its hard write; cell B is drawn mirrored, so writing 1 is its. With all six devices at 3 sigma
* together, each cell is weaker than the mean-minus-3-sigma cell of the write-margin row. The wordline, WE and
* the precharge come from the macro's own control, latches, decoder and drivers; the other 15 columns load
* wordline 0, PCHB and WE as in the setup bench.
* Cycle 0 writes 0 to word 0, cycle 1 writes 1. Each cell must hold the written value at the next rising edge,
* after its wordline has fallen.

.param vdd=1.26 vdda=1.38
.param tclk=4n t0=2n th=0.15n te=50p tskew=12p
.csparam tstop={t0+2*tclk+0.1n}
.csparam tcheck0={t0+tclk-0.1n}
.csparam tcheck1={t0+2*tclk-0.1n}
* the uic start lifts wordline 0 for a few ps before the first edge, so edges are counted from the first one
.csparam tfirst={t0-te}

* threshold sigma of each cell device, from the kit's 3.9 mV um (sg13_lv_nmos) and 2.2 mV um (sg13_lv_pmos)
* over the square root of the gate area: access 0.15 x 0.13, pull-down 0.60 x 0.13, pull-up 0.15 x 0.13
.param sax={3.9m/sqrt(0.15*0.13)} spd={3.9m/sqrt(0.60*0.13)} spu={2.2m/sqrt(0.15*0.13)}

.include $ROOT/spice/nutsa_timing.spice
.include $ROOT/spice/nutsa_rowdec.spice
.include $ROOT/spice/nutsa_wlwire.spice

* a bitcell whose devices are shifted by 3 sigma through a source in series with each gate
.subckt weak_bitcell BL BLB WL VDD VSS
* both access devices weaker: the gate sees WL less 3 sigma
Vaxq wl gaxq {3*sax}
Vaxqb wl gaxqb {3*sax}
XMAXQ BL gaxq Q VSS sg13_lv_nmos w=0.15u l=0.13u
XMAXQB BLB gaxqb QB VSS sg13_lv_nmos w=0.15u l=0.13u
* Q's pull-up stronger and pull-down weaker: both gates 3 sigma lower
Vpuq qb gpuq {3*spu}
Vpdq qb gpdq {3*spd}
XMPUQ Q gpuq VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XMPDQ Q gpdq VSS VSS sg13_lv_nmos w=0.60u l=0.13u
* QB's pull-up weaker and pull-down stronger: both gates 3 sigma higher, so QB rises late as Q falls
Vpuqb gpuqb q {3*spu}
Vpdqb gpdqb q {3*spd}
XMPUQB QB gpuqb VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XMPDQB QB gpdqb VSS VSS sg13_lv_nmos w=0.60u l=0.13u
.ends weak_bitcell

Vvdd vdd 0 {vdd}
Vvdda vdda 0 {vdda}
Vbench vbench 0 {vdd}

Vclk pclk 0 PULSE(0 {vdd} {t0-te/2} {te} {te} {tclk/2-te} {tclk})
XBCLK clk pclk vbench 0 sg13g2_buf_4
* word 0, enabled, writing; D is 0 in cycle 0 and 1 in cycle 1, changed one hold time after edge 0 at the pins,
* as in the read bench
Vlow plow 0 0
Vd pd 0 PWL(0 0 {t0+th+tskew-te/2} 0 {t0+th+tskew+te/2} {vdd})
XBA a plow vbench 0 sg13g2_buf_1
XBCEN cen plow vbench 0 sg13g2_buf_1
XBWEN wen plow vbench 0 sg13g2_buf_1
XBD d pd vbench 0 sg13g2_buf_1

* the macro's address, data and control path, wired as in nutsa_macro
XTIME clk cen wen cenl wenl wenlb clki clkd wlen pchb we sae dclk vdd vdda 0 nutsa_timing
XLA0 a clki al0 al0b vdd 0 nutsa_inlatch
XLA1 a clki al1 al1b vdd 0 nutsa_inlatch
XLA2 a clki al2 al2b vdd 0 nutsa_inlatch
XLA3 a clki al3 al3b vdd 0 nutsa_inlatch
XLCEN cen clki cenl cenlb vdd 0 nutsa_inlatch
XLWEN wen clki wenl wenlb vdd 0 nutsa_inlatch
XLD d clkd dl dlb vdd 0 nutsa_inlatch
XLBW 0 clkd bwl bwlb vdd 0 nutsa_inlatch
XMK dl dlb bwl dt dc vdd 0 nutsa_mask
XROW al0 al0b al1 al1b al2 al2b al3 al3b wlen
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vdda 0 nutsa_rowdec

* column 0 and the two weak cells
XCOL wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pchb we dt dc sae so sob bl blb vdd 0 nutsa_column
XWA bl blb wl0 vdd 0 weak_bitcell
XWB blb bl wl0 vdd 0 weak_bitcell
XOUT so sob dclk q vdd 0 nutsa_outlatch

* the other 15 columns: each set of 15 equal devices on PCHB, WE and wordline 0 drawn as one of 15 times the
* width, with drain and source where the columns' are; SAE and DCLK act on nothing that this bench checks
XMPBL vdd pchb vdd vdd sg13_lv_pmos w=12u l=0.13u
XMPBLB vdd pchb vdd vdd sg13_lv_pmos w=12u l=0.13u
XMEQ vdd pchb vdd vdd sg13_lv_pmos w=6u l=0.13u
XMNWL vdd we 0 0 sg13_lv_nmos w=15u l=0.13u
XMNWR vdd we vdd 0 sg13_lv_nmos w=15u l=0.13u
XAX0L vdd wl0 0 0 sg13_lv_nmos w=2.25u l=0.13u
XAX0H vdd wl0 vdd 0 sg13_lv_nmos w=2.25u l=0.13u

* wordline wire as in nutsa_macro
XWLW wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 0 nutsa_wlwire

* column value 1 in every cell of column 0 and in cell A; cell B, mirrored, holds 1 on its own Q as well
.ic v(xwa.q)={vdd} v(xwa.qb)=0 v(xwb.q)={vdd} v(xwb.qb)=0 v(xout.qi)=0 v(xout.qn)={vdd}
.ic v(xcol.xr0.q)={vdd} v(xcol.xr0.qb)=0 v(xcol.xr1.q)={vdd} v(xcol.xr1.qb)=0
.ic v(xcol.xr2.q)={vdd} v(xcol.xr2.qb)=0 v(xcol.xr3.q)={vdd} v(xcol.xr3.qb)=0
.ic v(xcol.xr4.q)={vdd} v(xcol.xr4.qb)=0 v(xcol.xr5.q)={vdd} v(xcol.xr5.qb)=0
.ic v(xcol.xr6.q)={vdd} v(xcol.xr6.qb)=0 v(xcol.xr7.q)={vdd} v(xcol.xr7.qb)=0
.ic v(xcol.xr8.q)={vdd} v(xcol.xr8.qb)=0 v(xcol.xr9.q)={vdd} v(xcol.xr9.qb)=0
.ic v(xcol.xr10.q)={vdd} v(xcol.xr10.qb)=0 v(xcol.xr11.q)={vdd} v(xcol.xr11.qb)=0
.ic v(xcol.xr12.q)={vdd} v(xcol.xr12.qb)=0 v(xcol.xr13.q)={vdd} v(xcol.xr13.qb)=0
.ic v(xcol.xr14.q)={vdd} v(xcol.xr14.qb)=0 v(xcol.xr15.q)={vdd} v(xcol.xr15.qb)=0

.save v(clk) v(vdd) v(vdda) v(wl0) v(we) v(bl) v(blb) v(xwa.q) v(xwb.q) v(xcol.xr0.q)

* uic: Newton finds no operating point for the whole macro at sf and -40 C, so the run starts from the .ic states
* and settles before the first edge
.control
tran 10p $&tstop 0 10p uic
let half = vecmax(v(vdd)) / 2
* column values at the end of each cycle: cell A's Q, the inverse of cell B's Q, and row 0's Q
meas tran qa0 find v(xwa.q) at=$&tcheck0
meas tran qb0 find v(xwb.q) at=$&tcheck0
meas tran qr0 find v(xcol.xr0.q) at=$&tcheck0
meas tran qa1 find v(xwa.q) at=$&tcheck1
meas tran qb1 find v(xwb.q) at=$&tcheck1
meas tran qr1 find v(xcol.xr0.q) at=$&tcheck1
let errors = (qa0 gt half) + (qb0 lt half) + (qr0 gt half) + (qa1 lt half) + (qb1 gt half) + (qr1 lt half)
print errors
* how long before the wordline fell half way each weak cell's hard write had crossed half the supply
meas tran tflipa when v(xwa.q)=$&half fall=1 td=$&tfirst
meas tran tcuta when v(wl0)=$&half fall=1 td=$&tfirst
meas tran tflipb when v(xwb.q)=$&half fall=1 td=$&tfirst
meas tran tcutb when v(wl0)=$&half fall=2 td=$&tfirst
let slack_a = tcuta - tflipa
let slack_b = tcutb - tflipb
let write_slack_ns = (slack_a + (slack_b - slack_a) * (slack_b lt slack_a)) * 1e9
print write_slack_ns
.endc
