* nutsa standby: CEN high, clock held low, then raised and held high

.param vdd=1.26 vdda=1.4
.param te=50p

.include $ROOT/spice/nutsa_timing.spice
.include $ROOT/spice/nutsa_rowdec.spice
.include $ROOT/spice/nutsa_wlwire.spice
.include $ROOT/spice/nutsa_macro.spice
.include $ROOT/benches/ic/read.ic
.include $ROOT/benches/ic/sense.ic

Vvdd vdd 0 {vdd}
Vvdda vdda 0 {vdda}
Vbench vbench 0 {vdd}

* clock low until 6 ns, high after
Vclk pclk 0 PWL(0 0 6n 0 {6n+te} {vdd})
XBCLK clk pclk vbench 0 sg13g2_buf_4
Vhigh phigh 0 {vdd}
Vlow plow 0 0
XBCEN cen phigh vbench 0 sg13g2_buf_1
XBWEN wen phigh vbench 0 sg13g2_buf_1
XBA addr plow vbench 0 sg13g2_buf_1
XBD data plow vbench 0 sg13g2_buf_1

XDUT clk addr addr addr addr cen wen data data data data data data data data data data data data data data data data
+ data data data data data data data data data data data data data data data data
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vdda 0 nutsa_macro

XLQ0 nq0 q0 vbench 0 sg13g2_inv_1
XLQ1 nq1 q1 vbench 0 sg13g2_inv_1
XLQ2 nq2 q2 vbench 0 sg13g2_inv_1
XLQ3 nq3 q3 vbench 0 sg13g2_inv_1
XLQ4 nq4 q4 vbench 0 sg13g2_inv_1
XLQ5 nq5 q5 vbench 0 sg13g2_inv_1
XLQ6 nq6 q6 vbench 0 sg13g2_inv_1
XLQ7 nq7 q7 vbench 0 sg13g2_inv_1
XLQ8 nq8 q8 vbench 0 sg13g2_inv_1
XLQ9 nq9 q9 vbench 0 sg13g2_inv_1
XLQ10 nq10 q10 vbench 0 sg13g2_inv_1
XLQ11 nq11 q11 vbench 0 sg13g2_inv_1
XLQ12 nq12 q12 vbench 0 sg13g2_inv_1
XLQ13 nq13 q13 vbench 0 sg13g2_inv_1
XLQ14 nq14 q14 vbench 0 sg13g2_inv_1
XLQ15 nq15 q15 vbench 0 sg13g2_inv_1

.save i(vvdd) i(vvdda)

* no uic here: the first time step of a uic start shares charge between the nodes that no .ic sets and their
* neighbours, and it pumped the sense amplifiers' floating inner nodes 0.7 V above VDD, where they leaked to ground
* unseen by the supplies. The operating point, with the .ic nodes held, converges at fast, where both standby rows
* are judged.
.control
tran 20p 12n

* each window starts well after its clock level settles
meas tran vdd_low avg i(vvdd) from=4n to=6n
meas tran vdda_low avg i(vvdda) from=4n to=6n
meas tran vdd_high avg i(vvdd) from=10n to=12n
meas tran vdda_high avg i(vvdda) from=10n to=12n
let low_ua = -(vdd_low + vdda_low) * 1e6
let high_ua = -(vdd_high + vdda_high) * 1e6
let standby_ua = (low_ua gt high_ua) * low_ua + (low_ua le high_ua) * high_ua
print low_ua high_ua standby_ua
.endc
