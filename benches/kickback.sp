* nutsa sense amplifier kickback: column alone, one cell splits the bitlines, then SAE fires on floating bitlines

.param vdd=1.2 vdda=1.35
.param te=50p
* the wordline's source rises at twl and stays high for width, which the search sets for a split of 120 mV
* just before SAE. SAE's source rises gap after the wordline's source has fallen.
.param twl=1n width=0.1n gap=0.1n

Vvdd vdd 0 {vdd}
Vvdda vdda 0 {vdda}
Vbench vbench 0 {vdd}

* precharge until 0.6 ns, writes off
Vpchb ppchb 0 PWL(0 0 0.6n 0 {0.6n+te} {vdd})
Vlow plow 0 0
XBPCHB pchb ppchb vbench 0 sg13g2_buf_4
XBWE we plow vbench 0 sg13g2_buf_1
XBDT dt plow vbench 0 sg13g2_buf_1
XBDC dc plow vbench 0 sg13g2_inv_1

* wordline from a buffer on VDDA, SAE as in the offset bench
Vwl pwl 0 PWL(0 0 {twl} 0 {twl+te} {vdda} {twl+te+width} {vdda} {twl+2*te+width} 0)
XBWL wl pwl vdda 0 sg13g2_buf_4
Vsae psae 0 PWL(0 0 {twl+2*te+width+gap} 0 {twl+3*te+width+gap} {vdd})
XBSAE sae psae vbench 0 sg13g2_buf_8

XDUT 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl pchb we dt dc sae so sob bl blb vdd 0 nutsa_column

* its own output latch as the load
XLOAD so sob 0 q vdd 0 nutsa_outlatch

* row 15 holds 0 on BL's side and is read. The other rows hold 1 there, so their leakage pulls BLB down and
* shrinks the split while the bitlines float.
.ic v(xdut.xr15.q)=0 v(xdut.xr15.qb)={vdd}
.ic v(xdut.xr0.q)={vdd} v(xdut.xr0.qb)=0
.ic v(xdut.xr1.q)={vdd} v(xdut.xr1.qb)=0
.ic v(xdut.xr2.q)={vdd} v(xdut.xr2.qb)=0
.ic v(xdut.xr3.q)={vdd} v(xdut.xr3.qb)=0
.ic v(xdut.xr4.q)={vdd} v(xdut.xr4.qb)=0
.ic v(xdut.xr5.q)={vdd} v(xdut.xr5.qb)=0
.ic v(xdut.xr6.q)={vdd} v(xdut.xr6.qb)=0
.ic v(xdut.xr7.q)={vdd} v(xdut.xr7.qb)=0
.ic v(xdut.xr8.q)={vdd} v(xdut.xr8.qb)=0
.ic v(xdut.xr9.q)={vdd} v(xdut.xr9.qb)=0
.ic v(xdut.xr10.q)={vdd} v(xdut.xr10.qb)=0
.ic v(xdut.xr11.q)={vdd} v(xdut.xr11.qb)=0
.ic v(xdut.xr12.q)={vdd} v(xdut.xr12.qb)=0
.ic v(xdut.xr13.q)={vdd} v(xdut.xr13.qb)=0
.ic v(xdut.xr14.q)={vdd} v(xdut.xr14.qb)=0

.control
* wordline width for 120 mV, the tran stopping as SAE's source starts to rise
let low = 0
let high = 0.4e-9
let step = 0
while step < 10
  let middle = (low + high) / 2
  alterparam width = $&middle
  reset
  let stop = 1.2e-9 + middle
  tran 5p $&stop
  let last = length(time) - 1
  if v(blb)[last] - v(bl)[last] < 0.12
    let low = middle
  else
    let high = middle
  end
  let step = step + 1
end
* each tran starts a plot of its own, so the width is carried in a variable
let found = (low + high) / 2
set width = $&found
alterparam width = $width
reset
let stop = 2.7e-9 + $width
tran 5p $&stop
let supply = v(vdd)[0]
let tenth = supply / 10
let half = supply / 2

* split just before SAE and when SO falls, with BLB above BL
let split = v(blb) - v(bl)
let common = (v(bl) + v(blb)) / 2
meas tran fired when v(sae)=$&tenth rise=1
meas tran decided when v(so)=$&half fall=1
meas tran before find split at=$&fired
meas tran after find split at=$&decided
meas tran level find common at=$&fired
meas tran lowest min common from=$&fired to=$&decided

let split_before_sae_mv = before * 1000
let split_at_decision_mv = after * 1000
let kickback_mv = (before - after) * 1000
let common_mode_dip_mv = (level - lowest) * 1000
let wordline_width_ns = $width * 1e9
let decision_ns = (decided - fired) * 1e9
print split_before_sae_mv split_at_decision_mv kickback_mv common_mode_dip_mv wordline_width_ns decision_ns
.endc
