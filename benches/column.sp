* nutsa column bench: a 0 then a 1 written into word 15 and read back through the column's own periphery

.param vdd=1.2 vdda=1.35 te=50p

Vvdd vdd 0 {vdd}
Vvdda vdda 0 {vdda}
Vbench vbench 0 {vdd}

* cycles of 3 ns from 0.5 ns: write 0, read, write 1, read
* the precharge is off from 0.2 ns to 2.2 ns into each cycle
Vpchb ppchb 0 PWL(0 0 0.7n 0 {0.7n+te} {vdd} 2.7n {vdd} {2.7n+te} 0 3.7n 0 {3.7n+te} {vdd} 5.7n {vdd} {5.7n+te} 0
+ 6.7n 0 {6.7n+te} {vdd} 8.7n {vdd} {8.7n+te} 0 9.7n 0 {9.7n+te} {vdd} 11.7n {vdd} {11.7n+te} 0)
* writes: WE from 0.3 ns to 1.6 ns, the wordline from 0.4 ns to 1.4 ns
Vwe pwe 0 PWL(0 0 0.8n 0 {0.8n+te} {vdd} 2.1n {vdd} {2.1n+te} 0 6.8n 0 {6.8n+te} {vdd} 8.1n {vdd} {8.1n+te} 0)
Vd pd 0 PWL(0 0 6.0n 0 {6.0n+te} {vdd})
* reads: the wordline from 0.4 ns to 1.0 ns, SAE from 0.8 ns to 1.9 ns, the latch clock 0.1 ns after SAE
Vwl pwl 0 PWL(0 0 0.9n 0 {0.9n+te} {vdda} 1.9n {vdda} {1.9n+te} 0 3.9n 0 {3.9n+te} {vdda} 4.5n {vdda} {4.5n+te} 0
+ 6.9n 0 {6.9n+te} {vdda} 7.9n {vdda} {7.9n+te} 0 9.9n 0 {9.9n+te} {vdda} 10.5n {vdda} {10.5n+te} 0)
Vsae psae 0 PWL(0 0 4.3n 0 {4.3n+te} {vdd} 5.4n {vdd} {5.4n+te} 0 10.3n 0 {10.3n+te} {vdd} 11.4n {vdd} {11.4n+te} 0)
Vdclk pdclk 0 PWL(0 0 4.4n 0 {4.4n+te} {vdd} 5.4n {vdd} {5.4n+te} 0 10.4n 0 {10.4n+te} {vdd} 11.4n {vdd} {11.4n+te} 0)

XBPCHB pchb ppchb vbench 0 sg13g2_buf_4
XBWE we pwe vbench 0 sg13g2_buf_1
XBDT dt pd vbench 0 sg13g2_buf_1
XBDC dc pd vbench 0 sg13g2_inv_1
XBSAE sae psae vbench 0 sg13g2_buf_8
XBDCLK dclk pdclk vbench 0 sg13g2_buf_1
* the wordline buffer on the VDDA rail, as the wordline driver's
XBWL wl pwl vdda 0 sg13g2_buf_4

XDUT 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl pchb we dt dc sae so sob bl blb vdd 0 nutsa_column

* its own output latch as the load, from the netlist that make netlists writes
.include $ROOT/build/netlist/nutsa_outlatch.spice
XLOAD so sob dclk q vdd 0 nutsa_outlatch

* word 15 starts at one so that the first write flips it, the others hold zero
.ic v(xdut.xr15.q)={vdd} v(xdut.xr15.qb)=0
.ic v(xdut.xr0.q)=0 v(xdut.xr0.qb)={vdd} v(xdut.xr1.q)=0 v(xdut.xr1.qb)={vdd}
.ic v(xdut.xr2.q)=0 v(xdut.xr2.qb)={vdd} v(xdut.xr3.q)=0 v(xdut.xr3.qb)={vdd}
.ic v(xdut.xr4.q)=0 v(xdut.xr4.qb)={vdd} v(xdut.xr5.q)=0 v(xdut.xr5.qb)={vdd}
.ic v(xdut.xr6.q)=0 v(xdut.xr6.qb)={vdd} v(xdut.xr7.q)=0 v(xdut.xr7.qb)={vdd}
.ic v(xdut.xr8.q)=0 v(xdut.xr8.qb)={vdd} v(xdut.xr9.q)=0 v(xdut.xr9.qb)={vdd}
.ic v(xdut.xr10.q)=0 v(xdut.xr10.qb)={vdd} v(xdut.xr11.q)=0 v(xdut.xr11.qb)={vdd}
.ic v(xdut.xr12.q)=0 v(xdut.xr12.qb)={vdd} v(xdut.xr13.q)=0 v(xdut.xr13.qb)={vdd}
.ic v(xdut.xr14.q)=0 v(xdut.xr14.qb)={vdd}
.ic v(xload.qi)={vdd} v(xload.qn)=0

.save v(xdut.xr15.q) v(so) v(sob) v(q) v(vdd)

.control
tran 10p 12.5n
* after each write, in each read's second half of SAE, and after each latch clock
meas tran stored0 find v(xdut.xr15.q) at=3.2n
meas tran so0 find v(so) at=5.0n
meas tran sob0 find v(sob) at=5.0n
meas tran q0 find v(q) at=6.2n
meas tran stored1 find v(xdut.xr15.q) at=9.2n
meas tran so1 find v(so) at=11.0n
meas tran sob1 find v(sob) at=11.0n
meas tran q1 find v(q) at=12.2n
let half = v(vdd)[0] / 2
* a read of 0 takes SO low and leaves SOB high, a read of 1 the reverse
* gt and lt, as > and < redirect in a control line
let errors = (stored0 gt half) + (so0 gt half) + (sob0 lt half) + (q0 gt half)
let errors = errors + (stored1 lt half) + (sob1 gt half) + (so1 lt half) + (q1 lt half)
print errors
.endc
