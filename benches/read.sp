* nutsa read bench: two writes, a deselected cycle, a read of word 0, two reads of word 15 and two masked writes

.param vdd=1.2 vdda=1.35
* th and tsu are the published hold and setup times, which the setup and hold rows hold the circuit to. The clock's
* buffer reaches its pin about tskew later than the buffers of A, D and BWEN reach theirs, and tskewc later than
* those of CEN and WEN, which carry more gate, so each input's source crosses half VDD that much later than the
* times at the pins are meant to be; post prints the times found at the pins.
.param tclk=4n t0=6n th=0.15n te=50p tskew=34p tskewc=12p
.csparam tstop={t0+8*tclk+0.2n}

.include $ROOT/spice/nutsa_timing.spice
.include $ROOT/spice/nutsa_rowdec.spice
.include $ROOT/spice/nutsa_wlwire.spice
.include $ROOT/spice/nutsa_macro.spice
.include $ROOT/benches/ic/read.ic

* supplies, the bench drivers on their own rail
Vvdd vdd 0 {vdd}
Vvdda vdda 0 {vdda}
Vbench vbench 0 {vdd}

* clock, rising at t0 + k tclk, and once before t0 for a settling read of word 0. The .ic start pumps the sense
* amplifiers' floating inner nodes above VDD, where they stay until SAE first fires, and no read in operation starts
* from there. The post takes no figure from the settling read.
Vclk pclk 0 PULSE(0 {vdd} {t0-tclk-te/2} {te} {te} {tclk/2-te} {tclk})
XBCLK clk pclk vbench 0 sg13g2_buf_4

* input sequences, one value a cycle, each changed one hold time after the edge, except into cycles 1, 3 and 6
* cycle:       0 write 0, 1 write 15, 2 deselected, 3 read 0, 4-5 read 15, 6 write 15 and 7 write 0 under a mask
* A and D change to the write of cycle 1 exactly one setup time, tsu, before its edge. In the deselected cycle A0,
* A3 and D toggle while CLK is high, WEN stays low, and then A, CEN, WEN and D all change to the read of cycle 3
* one setup time before its edge. Cycle 6 writes A5C3 into word 15, which holds its complement, with the odd bits
* masked, and cycle 7 the complement of word 0 into it with the even bits masked, so each bit's data differs from
* its cell. WEN and the odd bits' BWEN change to cycle 6 one setup time before its edge.
.param tsu=0.10n
.param tc={th+tskew-te/2}
.param e0={t0+tc} e1={t0+tclk+tc} e2={t0+2*tclk+tc} e3={t0+3*tclk+tc} e6={t0+6*tclk+tc}
.param s1={t0+tclk-tsu+tskew-te/2} s3={t0+3*tclk-tsu+tskew-te/2} s6={t0+6*tclk-tsu+tskew-te/2}
.param tcc={th+tskewc-te/2} dc={tskewc-tskew}
.param e1c={t0+tclk+tcc} s3c={s3+dc} s6c={s6+dc}
* A0 and A3: 0, at s1 to 1, 1 0, toggled to 1, at s3 to 0, then 1 1 1 0
Va03 pa03 0 PWL(0 0 {s1} 0 {s1+te} {vdd} {e1} {vdd} {e1+te} 0 {e2} 0 {e2+te} {vdd} {s3} {vdd} {s3+te} 0
+ {e3} 0 {e3+te} {vdd} {e6} {vdd} {e6+te} 0)
* A1 and A2: 0, at s1 to 1, 1 1, at s3 to 0, then 1 1 1 0
Va12 pa12 0 PWL(0 0 {s1} 0 {s1+te} {vdd} {s3} {vdd} {s3+te} 0 {e3} 0 {e3+te} {vdd} {e6} {vdd} {e6+te} 0)
* WEN: 1 for the settling read, 0 0 0, at s3 to 1, then 1 1, at s6 to 0, then 0
.param es={t0-tclk+tcc}
Vwen pwen 0 PWL(0 {vdd} {es} {vdd} {es+te} 0 {s3c} 0 {s3c+te} {vdd} {s6c} {vdd} {s6c+te} 0)
* CEN: 0 0 1, at s3 to 0, then 0 0 0 0
Vcen pcen 0 PWL(0 0 {e1c} 0 {e1c+te} {vdd} {s3c} {vdd} {s3c+te} 0)
* data bits that are one in A5C3: 1, at s1 to 0, 0 1, toggled to 0, at s3 to 1, then 1 1 1 0
Vdone pdone 0 PWL(0 {vdd} {s1} {vdd} {s1+te} 0 {e1} 0 {e1+te} {vdd} {e2} {vdd} {e2+te} 0 {s3} 0 {s3+te} {vdd}
+ {e6} {vdd} {e6+te} 0)
* data bits that are zero in A5C3: 0, at s1 to 1, 1 0, toggled to 1, at s3 to 0, then 0 0 0 1
Vdzero pdzero 0 PWL(0 0 {s1} 0 {s1+te} {vdd} {e1} {vdd} {e1+te} 0 {e2} 0 {e2+te} {vdd} {s3} {vdd} {s3+te} 0
+ {e6} 0 {e6+te} {vdd})
* BWEN of the odd bits: low, at s6 high (masked in cycle 6), at e6 low. Of the even bits: low, at e6 high (masked in
* cycle 7).
Vbwo pbwo 0 PWL(0 0 {s6} 0 {s6+te} {vdd} {e6} {vdd} {e6+te} 0)
Vbwe pbwe 0 PWL(0 0 {e6} 0 {e6+te} {vdd})

XBA0 a0 pa03 vbench 0 sg13g2_buf_1
XBA1 a1 pa12 vbench 0 sg13g2_buf_1
XBA2 a2 pa12 vbench 0 sg13g2_buf_1
XBA3 a3 pa03 vbench 0 sg13g2_buf_1
XBWEN wen pwen vbench 0 sg13g2_buf_1
XBCEN cen pcen vbench 0 sg13g2_buf_1
XBD0 d0 pdone vbench 0 sg13g2_buf_1
XBD1 d1 pdone vbench 0 sg13g2_buf_1
XBD2 d2 pdzero vbench 0 sg13g2_buf_1
XBD3 d3 pdzero vbench 0 sg13g2_buf_1
XBD4 d4 pdzero vbench 0 sg13g2_buf_1
XBD5 d5 pdzero vbench 0 sg13g2_buf_1
XBD6 d6 pdone vbench 0 sg13g2_buf_1
XBD7 d7 pdone vbench 0 sg13g2_buf_1
XBD8 d8 pdone vbench 0 sg13g2_buf_1
XBD9 d9 pdzero vbench 0 sg13g2_buf_1
XBD10 d10 pdone vbench 0 sg13g2_buf_1
XBD11 d11 pdzero vbench 0 sg13g2_buf_1
XBD12 d12 pdzero vbench 0 sg13g2_buf_1
XBD13 d13 pdone vbench 0 sg13g2_buf_1
XBD14 d14 pdzero vbench 0 sg13g2_buf_1
XBD15 d15 pdone vbench 0 sg13g2_buf_1
XBBW0 bwen0 pbwe vbench 0 sg13g2_buf_1
XBBW1 bwen1 pbwo vbench 0 sg13g2_buf_1
XBBW2 bwen2 pbwe vbench 0 sg13g2_buf_1
XBBW3 bwen3 pbwo vbench 0 sg13g2_buf_1
XBBW4 bwen4 pbwe vbench 0 sg13g2_buf_1
XBBW5 bwen5 pbwo vbench 0 sg13g2_buf_1
XBBW6 bwen6 pbwe vbench 0 sg13g2_buf_1
XBBW7 bwen7 pbwo vbench 0 sg13g2_buf_1
XBBW8 bwen8 pbwe vbench 0 sg13g2_buf_1
XBBW9 bwen9 pbwo vbench 0 sg13g2_buf_1
XBBW10 bwen10 pbwe vbench 0 sg13g2_buf_1
XBBW11 bwen11 pbwo vbench 0 sg13g2_buf_1
XBBW12 bwen12 pbwe vbench 0 sg13g2_buf_1
XBBW13 bwen13 pbwo vbench 0 sg13g2_buf_1
XBBW14 bwen14 pbwe vbench 0 sg13g2_buf_1
XBBW15 bwen15 pbwo vbench 0 sg13g2_buf_1

XDUT clk a0 a1 a2 a3 cen wen d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ bwen0 bwen1 bwen2 bwen3 bwen4 bwen5 bwen6 bwen7 bwen8 bwen9 bwen10 bwen11 bwen12 bwen13 bwen14 bwen15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vdda 0 nutsa_macro

* one standard input on every Q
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

.save v(clk) v(vdd) v(vdda) i(vvdd) i(vvdda) v(a0) v(a1) v(cen) v(wen) v(d0) v(d1) v(d2) v(bwen0) v(bwen1) v(xdut.sae) v(xdut.we) v(xdut.dclk)
.save v(xdut.clki) v(xdut.wlen) v(xdut.so0) v(xdut.sob0) v(xdut.xtime.dwl) v(xdut.xtime.wstart) v(xdut.xtime.ry) v(xdut.xtime.xctrl.saeb) v(xdut.xtime.xctrl.cutr) v(xdut.pchb)
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.save v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7)
.save v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
.save v(xdut.bl0) v(xdut.bl1) v(xdut.bl2) v(xdut.bl3) v(xdut.bl4) v(xdut.bl5) v(xdut.bl6) v(xdut.bl7)
.save v(xdut.bl8) v(xdut.bl9) v(xdut.bl10) v(xdut.bl11) v(xdut.bl12) v(xdut.bl13) v(xdut.bl14) v(xdut.bl15)
.save v(xdut.blb0) v(xdut.blb1) v(xdut.blb2) v(xdut.blb3) v(xdut.blb4) v(xdut.blb5) v(xdut.blb6) v(xdut.blb7)
.save v(xdut.blb8) v(xdut.blb9) v(xdut.blb10) v(xdut.blb11) v(xdut.blb12) v(xdut.blb13) v(xdut.blb14) v(xdut.blb15)
.save v(xdut.xcol0.xr0_q) v(xdut.xcol1.xr0_q) v(xdut.xcol2.xr0_q) v(xdut.xcol3.xr0_q)
.save v(xdut.xcol4.xr0_q) v(xdut.xcol5.xr0_q) v(xdut.xcol6.xr0_q) v(xdut.xcol7.xr0_q)
.save v(xdut.xcol8.xr0_q) v(xdut.xcol9.xr0_q) v(xdut.xcol10.xr0_q) v(xdut.xcol11.xr0_q)
.save v(xdut.xcol12.xr0_q) v(xdut.xcol13.xr0_q) v(xdut.xcol14.xr0_q) v(xdut.xcol15.xr0_q)
.save v(xdut.xcol0.xr15_q) v(xdut.xcol1.xr15_q) v(xdut.xcol2.xr15_q) v(xdut.xcol3.xr15_q)
.save v(xdut.xcol4.xr15_q) v(xdut.xcol5.xr15_q) v(xdut.xcol6.xr15_q) v(xdut.xcol7.xr15_q)
.save v(xdut.xcol8.xr15_q) v(xdut.xcol9.xr15_q) v(xdut.xcol10.xr15_q) v(xdut.xcol11.xr15_q)
.save v(xdut.xcol12.xr15_q) v(xdut.xcol13.xr15_q) v(xdut.xcol14.xr15_q) v(xdut.xcol15.xr15_q)

* uic: Newton finds no operating point for the whole macro at sf and -40 C, so the run starts from the .ic states
* and settles before the first edge
.control
set wr_singlescale
set wr_vecnames
tran 20p $&tstop uic
wrdata read.dat all
.endc
