* nutsa output latch: the column's own amplifier sets and resets its latch, and each read is repeated once

.param vdd=1.2 vdda=1.35 te=50p

Vvdd vdd 0 {vdd}
Vvdda vdda 0 {vdda}
Vbench vbench 0 {vdd}

* cycles of 3 ns from 0.5 ns: write 0, read, read, write 1, read, read
* the precharge is off from 0.2 ns to 2.2 ns into each cycle
Vpchb ppchb 0 PWL(0 0 0.7n 0 {0.7n+te} {vdd} 2.7n {vdd} {2.7n+te} 0 3.7n 0 {3.7n+te} {vdd} 5.7n {vdd} {5.7n+te} 0
+ 6.7n 0 {6.7n+te} {vdd} 8.7n {vdd} {8.7n+te} 0 9.7n 0 {9.7n+te} {vdd} 11.7n {vdd} {11.7n+te} 0
+ 12.7n 0 {12.7n+te} {vdd} 14.7n {vdd} {14.7n+te} 0 15.7n 0 {15.7n+te} {vdd} 17.7n {vdd} {17.7n+te} 0)
* writes: WE from 0.3 ns to 1.6 ns, the wordline from 0.4 ns to 1.4 ns
Vwe pwe 0 PWL(0 0 0.8n 0 {0.8n+te} {vdd} 2.1n {vdd} {2.1n+te} 0 9.8n 0 {9.8n+te} {vdd} 11.1n {vdd} {11.1n+te} 0)
Vd pd 0 PWL(0 0 9.0n 0 {9.0n+te} {vdd})
* reads: SAE and DCLK together from 0.8 ns to 1.9 ns into the cycle. The wordline's source rises lead before
* SAE's, which gives about the read bench's split at slow and 85 C, and falls just after it, as the read cut does.
.param lead=0.10n
.param r1=3.5n r2=6.5n r4=12.5n r5=15.5n
Vwl pwl 0 PWL(0 0 0.9n 0 {0.9n+te} {vdda} 1.9n {vdda} {1.9n+te} 0
+ {r1+0.8n-lead} 0 {r1+0.8n-lead+te} {vdda} {r1+0.85n} {vdda} {r1+0.85n+te} 0
+ {r2+0.8n-lead} 0 {r2+0.8n-lead+te} {vdda} {r2+0.85n} {vdda} {r2+0.85n+te} 0
+ 9.9n 0 {9.9n+te} {vdda} 10.9n {vdda} {10.9n+te} 0
+ {r4+0.8n-lead} 0 {r4+0.8n-lead+te} {vdda} {r4+0.85n} {vdda} {r4+0.85n+te} 0
+ {r5+0.8n-lead} 0 {r5+0.8n-lead+te} {vdda} {r5+0.85n} {vdda} {r5+0.85n+te} 0)
Vsae psae 0 PWL(0 0 {r1+0.8n} 0 {r1+0.8n+te} {vdd} {r1+1.9n} {vdd} {r1+1.9n+te} 0
+ {r2+0.8n} 0 {r2+0.8n+te} {vdd} {r2+1.9n} {vdd} {r2+1.9n+te} 0
+ {r4+0.8n} 0 {r4+0.8n+te} {vdd} {r4+1.9n} {vdd} {r4+1.9n+te} 0
+ {r5+0.8n} 0 {r5+0.8n+te} {vdd} {r5+1.9n} {vdd} {r5+1.9n+te} 0)

XBPCHB pchb ppchb vbench 0 sg13g2_buf_4
XBWE we pwe vbench 0 sg13g2_buf_1
XBDT dt pd vbench 0 sg13g2_buf_1
XBDC dc pd vbench 0 sg13g2_inv_1
* SAE's edge about as slow as the macro's, where one driver serves 16 columns
XBSAE sae psae vbench 0 sg13g2_buf_1
XBDCLK dclk psae vbench 0 sg13g2_buf_1
XBWL wl pwl vdda 0 sg13g2_buf_4

XDUT 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl pchb we dt dc sae so sob bl blb vdd 0 nutsa_column
XLATCH so sob dclk q vdd 0 nutsa_outlatch
* one standard input on Q, as in the read bench
XLQ nq q vbench 0 sg13g2_inv_1

* word 15 starts at one so that the first write flips it, the others hold zero, and Q starts at one
.ic v(xdut.xr15.q)={vdd} v(xdut.xr15.qb)=0
.ic v(xdut.xr0.q)=0 v(xdut.xr0.qb)={vdd} v(xdut.xr1.q)=0 v(xdut.xr1.qb)={vdd}
.ic v(xdut.xr2.q)=0 v(xdut.xr2.qb)={vdd} v(xdut.xr3.q)=0 v(xdut.xr3.qb)={vdd}
.ic v(xdut.xr4.q)=0 v(xdut.xr4.qb)={vdd} v(xdut.xr5.q)=0 v(xdut.xr5.qb)={vdd}
.ic v(xdut.xr6.q)=0 v(xdut.xr6.qb)={vdd} v(xdut.xr7.q)=0 v(xdut.xr7.qb)={vdd}
.ic v(xdut.xr8.q)=0 v(xdut.xr8.qb)={vdd} v(xdut.xr9.q)=0 v(xdut.xr9.qb)={vdd}
.ic v(xdut.xr10.q)=0 v(xdut.xr10.qb)={vdd} v(xdut.xr11.q)=0 v(xdut.xr11.qb)={vdd}
.ic v(xdut.xr12.q)=0 v(xdut.xr12.qb)={vdd} v(xdut.xr13.q)=0 v(xdut.xr13.qb)={vdd}
.ic v(xdut.xr14.q)=0 v(xdut.xr14.qb)={vdd}
.ic v(xlatch.qi)={vdd} v(xlatch.qn)=0

.save v(so) v(sob) v(q) v(sae) v(vdd) v(xlatch.set) v(xlatch.rst) v(xlatch.qn) v(xlatch.qi)

.control
tran 5p 18.5n
let supply = v(vdd)[0]
let half = supply / 2

* decision to Q, from SO or SOB at half VDD: Q falls in the first read and rises in the fifth
meas tran reset_at when v(so)=$&half fall=1 td=3.5n
meas tran fell_at when v(q)=$&half fall=1 td=3.5n
meas tran set_at when v(sob)=$&half fall=1 td=12.5n
meas tran rose_at when v(q)=$&half rise=1 td=12.5n

* the repeated reads keep Q, and the losing side's dip must not reach it
meas tran held_low max v(q) from=6.5n to=9.5n
meas tran held_high min v(q) from=15.5n to=18.5n
meas tran dip_sob min v(sob) from=6.5n to=9.5n
meas tran dip_so min v(so) from=15.5n to=18.5n
meas tran set_peak max v(xlatch.set) from=6.5n to=9.5n
meas tran rst_peak max v(xlatch.rst) from=15.5n to=18.5n

* Q at the end of each read
meas tran q1 find v(q) at=6.4n
meas tran q2 find v(q) at=9.4n
meas tran q4 find v(q) at=15.4n
meas tran q5 find v(q) at=18.4n
let wrong = (q1 gt half) + (q2 gt half) + (q4 lt half) + (q5 lt half)

let q_fall_ns = (fell_at - reset_at) * 1e9
let q_rise_ns = (rose_at - set_at) * 1e9
let held_low_mv = held_low * 1000
let held_high_mv = (supply - held_high) * 1000
let loser_dip_v = (dip_so lt dip_sob) * dip_so + (dip_so ge dip_sob) * dip_sob
let set_peak_mv = set_peak * 1000
let rst_peak_mv = rst_peak * 1000
print q_fall_ns q_rise_ns held_low_mv held_high_mv loser_dip_v set_peak_mv rst_peak_mv wrong
.endc
