* nutsa setup and hold: input latches, predecoders, wordline drivers and control, one rising edge a run

* Each run starts with the inputs at a first state U and moves them to a second state V at t0 + x, where CLK
* rises at t0. The state on the pins at the edge is the one that must act: V when the change comes early
* (setup), U when it comes late (hold). A state acts cleanly when its wordline and WE cross half their rail no
* more than tol later than with settled inputs, and no other wordline or WE rises above vlow. For each of six
* transitions the control section finds by bisection the latest change at which V acts cleanly and the earliest
* at which U does. Times are taken at the macro's pins, from CLK's crossing to the input's crossing.

.param vdd=1.2 vdda=1.35
.param te=50p t0=0.35n
* the transition: A (all four bits), CEN and WEN before and after the change at t0 + x
.param x=0 au=0 cenu=0 wenu=1 av=1 cenv=0 wenv=1
.csparam tstop={t0+1.3n}

.include $ROOT/spice/nutsa_timing.spice
.include $ROOT/spice/nutsa_rowdec.spice
.include $ROOT/spice/nutsa_wlwire.spice

Vvdd vdd 0 {vdd}
Vvdda vdda 0 {vdda}
Vbench vbench 0 {vdd}

* one rising edge at t0, high to the end
Vclk pclk 0 PWL(0 0 {t0-te/2} 0 {t0+te/2} {vdd})
XBCLK clk pclk vbench 0 sg13g2_buf_4

Va pa 0 PWL(0 {au*vdd} {t0+x} {au*vdd} {t0+x+te} {av*vdd})
Vcen pcen 0 PWL(0 {cenu*vdd} {t0+x} {cenu*vdd} {t0+x+te} {cenv*vdd})
Vwen pwen 0 PWL(0 {wenu*vdd} {t0+x} {wenu*vdd} {t0+x+te} {wenv*vdd})
XBA0 a0 pa vbench 0 sg13g2_buf_1
XBA1 a1 pa vbench 0 sg13g2_buf_1
XBA2 a2 pa vbench 0 sg13g2_buf_1
XBA3 a3 pa vbench 0 sg13g2_buf_1
XBCEN cen pcen vbench 0 sg13g2_buf_1
XBWEN wen pwen vbench 0 sg13g2_buf_1

* the macro's address and control path, wired as in nutsa_macro
XTIME clk cen wen cenl wenl wenlb clki clkd wlen pchb we sae dclk vdd vdda 0 nutsa_timing
XLA0 a0 clki al0 al0b vdd 0 nutsa_inlatch
XLA1 a1 clki al1 al1b vdd 0 nutsa_inlatch
XLA2 a2 clki al2 al2b vdd 0 nutsa_inlatch
XLA3 a3 clki al3 al3b vdd 0 nutsa_inlatch
XLCEN cen clki cenl cenlb vdd 0 nutsa_inlatch
XLWEN wen clki wenl wenlb vdd 0 nutsa_inlatch
XROW al0 al0b al1 al1b al2 al2b al3 al3b wlen
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vdda 0 nutsa_rowdec

* PCHB and WE carry the gates of their 16 columns, each set of 16 equal devices drawn as one of 16 times the
* width, with its drain and source where the columns' are: the bitlines at the precharge level, and on the
* write driver one side's data device on. PCHB gates WLEN and WE, so a light PCHB would make the setup look short.
* SAE and DCLK gate nothing that this bench watches and are left unloaded.
XMPBL vdd pchb vdd vdd sg13_lv_pmos w=12.8u l=0.13u
XMPBLB vdd pchb vdd vdd sg13_lv_pmos w=12.8u l=0.13u
XMEQ vdd pchb vdd vdd sg13_lv_pmos w=6.4u l=0.13u
XMNWL vdd we 0 0 sg13_lv_nmos w=16u l=0.13u
XMNWR vdd we vdd 0 sg13_lv_nmos w=16u l=0.13u

* every wordline carries its wire as in nutsa_macro; rows 0 and 15, whose timing is measured, carry the gates of
* their cells too. The other rows are only watched for glitches, which their lighter load makes larger.
XWLW wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 0 nutsa_wlwire
* the 32 access devices of each: half the cells hold zero on the side of BL, half on the side of BLB
XAX0L vdd wl0 0 0 sg13_lv_nmos w=2.4u l=0.13u
XAX0H vdd wl0 vdd 0 sg13_lv_nmos w=2.4u l=0.13u
XAX15L vdd wl15 0 0 sg13_lv_nmos w=2.4u l=0.13u
XAX15H vdd wl15 vdd 0 sg13_lv_nmos w=2.4u l=0.13u

.save v(clk) v(vdd) v(vdda) v(a0) v(cen) v(wen) v(we)
.save v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
.save v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)

.control
* states: 0 reads word 0, 1 reads word 15, 2 is deselected (CEN high), 3 writes word 15
* transitions U to V, and the pin that moves (0 A, 1 CEN, 2 WEN)
let from = vector(6)
let to = vector(6)
let pin = vector(6)
let from[0] = 0
let to[0] = 1
let pin[0] = 0
let from[1] = 1
let to[1] = 0
let pin[1] = 0
let from[2] = 2
let to[2] = 1
let pin[2] = 1
let from[3] = 1
let to[3] = 2
let pin[3] = 1
let from[4] = 1
let to[4] = 3
let pin[4] = 2
let from[5] = 3
let to[5] = 1
let pin[5] = 2
* pin values of each state: A, CEN, WEN
let sa = vector(4)
let scen = vector(4)
let swen = vector(4)
let sa[0] = 0
let scen[0] = 0
let swen[0] = 1
let sa[1] = 1
let scen[1] = 0
let swen[1] = 1
let sa[2] = 1
let scen[2] = 1
let swen[2] = 1
let sa[3] = 1
let scen[3] = 0
let swen[3] = 0

let vlow = 0.1
let tol = 20e-12
let xmax = 0.16e-9
let steps = 6
* settled delays from CLK to word 0, word 15 and WE; large until the reference runs have set them
let ref0 = 1
let ref15 = 1
let ref15w = 1
let refwe = 1
let setup = vector(6)
let hold = vector(6)
let broken = 0
* vectors made after the first run would belong to that run's plot and be lost with it, so every one that
* lives across runs is made here
let job = -1
let c = 0
let holding = 0
let trials = 0
let lo = 0
let hi = 0
let k = 0
let su = 0
let sv = 0
let xnow = 0
let found = 0

* job -1 is the reference runs; jobs 0 to 11 are transition job/2, setup for even jobs, hold for odd ones
let job = -1
while job < 12
  let c = floor(job / 2)
  let holding = job - 2 * c
  * the reference runs borrow transition 0's pin, which they never move
  let c = c * (c gt 0)
  if job lt 0
    let trials = 3
  else
    let trials = steps + 1
  end
  let lo = -xmax
  let hi = xmax
  let k = 0
  while k < trials
    * the trial's transition and change time
    if job lt 0
      * reference k: state k + (k gt 1), that is 0, 1 and 3, settled from the start
      let su = k + (k gt 1)
      let sv = su
      let xnow = -xmax
    else
      let su = from[c]
      let sv = to[c]
      if k = 0
        * the end at which the wanted state must act: early for setup, late for hold
        let xnow = -xmax + 2 * xmax * holding
      else
        let xnow = (lo + hi) / 2
      end
    end
    let val = sa[su]
    alterparam au = $&val
    let val = scen[su]
    alterparam cenu = $&val
    let val = swen[su]
    alterparam wenu = $&val
    let val = sa[sv]
    alterparam av = $&val
    let val = scen[sv]
    alterparam cenv = $&val
    let val = swen[sv]
    alterparam wenv = $&val
    alterparam x = $&xnow
    reset
    tran 10p $&tstop 0 10p

    * crossings of half the rail, interpolated between samples: wordlines 0 and 15, WE, and the pins A0, CEN, WEN
    let half = vecmax(v(vdd)) / 2
    let halfa = vecmax(v(vdda)) / 2
    let last = length(time) - 1
    let cross = vector(7)
    let n = 0
    foreach s clk wl0 wl15 we a0 cen wen
      let w = v($s)
      let th = half + (halfa - half) * ((n eq 1) | (n eq 2))
      let ix = length(time) * mean(time lt vecmin(time + (((w - th) * (w[0] - th)) gt 0)))
      if ix gt last
        let cross[n] = 1
      else
        let i1 = ix - 1
        let cross[n] = time[i1] + (th - w[i1]) * (time[ix] - time[i1]) / (w[ix] - w[i1])
      end
      let n = n + 1
    end
    let tclk = cross[0]
    let d0 = cross[1] - tclk
    let d15 = cross[2] - tclk
    let dwe = cross[3] - tclk
    let dpin = cross[4 + pin[c]] - tclk
    * peaks of every wordline but 0 and 15, and of those two and WE
    let pk0 = vecmax(v(wl0))
    let pk15 = vecmax(v(wl15))
    let pkwe = vecmax(v(we))
    let pkmid = 0
    foreach r 1 2 3 4 5 6 7 8 9 10 11 12 13 14
      let p = vecmax(v(wl$r))
      let pkmid = pkmid + (p - pkmid) * (p gt pkmid)
    end
    let quiet = (pkmid lt vlow)
    let clean0 = (d0 le ref0 + tol) & quiet & (pk15 lt vlow) & (pkwe lt vlow)
    let clean1 = (d15 le ref15 + tol) & quiet & (pk0 lt vlow) & (pkwe lt vlow)
    let clean2 = quiet & (pk0 lt vlow) & (pk15 lt vlow) & (pkwe lt vlow)
    let clean3 = (d15 le ref15w + tol) & (dwe le refwe + tol) & quiet & (pk0 lt vlow)
    let clean = vector(4)
    let clean[0] = clean0
    let clean[1] = clean1
    let clean[2] = clean2
    let clean[3] = clean3

    if job lt 0
      if k = 0
        let ref0 = d0
      end
      if k = 1
        let ref15 = d15
      end
      * a write's row waits for the precharge to be off, so it is held to its own settled timing
      if k = 2
        let refwe = dwe
        let ref15w = d15
      end
    else
      * setup wants V acting, hold wants U acting
      let want = holding * su + (1 - holding) * sv
      let pass = clean[want]
      if k = 0
        if pass = 0
          echo error: transition $&c state $&want does not act even at the far end
          let broken = 1
        end
        let found = dpin
      end
      if k > 0
        if pass = 1
          let found = dpin
          if holding = 1
            let hi = xnow
          else
            let lo = xnow
          end
        else
          if holding = 1
            let lo = xnow
          else
            let hi = xnow
          end
        end
      end
    end
    let k = k + 1
  end
  if job ge 0
    * a boundary that ran to the other end means that the wanted state acted everywhere
    if (1 - holding) * (lo gt 0.95 * xmax) + holding * (hi lt -0.95 * xmax)
      echo error: transition $&c state $&want acts at both ends
      let broken = 1
    end
    if holding = 1
      let hold[c] = found
    else
      let setup[c] = 0 - found
    end
  end
  let job = job + 1
end

let ref_wl0_ns = ref0 * 1e9
let ref_wl15_ns = ref15 * 1e9
let ref_we_ns = refwe * 1e9
print ref_wl0_ns ref_wl15_ns ref_we_ns
let setup_a_rise_ns = setup[0] * 1e9
let setup_a_fall_ns = setup[1] * 1e9
let setup_cen_fall_ns = setup[2] * 1e9
let setup_cen_rise_ns = setup[3] * 1e9
let setup_wen_fall_ns = setup[4] * 1e9
let setup_wen_rise_ns = setup[5] * 1e9
let hold_a_rise_ns = hold[0] * 1e9
let hold_a_fall_ns = hold[1] * 1e9
let hold_cen_fall_ns = hold[2] * 1e9
let hold_cen_rise_ns = hold[3] * 1e9
let hold_wen_fall_ns = hold[4] * 1e9
let hold_wen_rise_ns = hold[5] * 1e9
print setup_a_rise_ns setup_a_fall_ns setup_cen_fall_ns setup_cen_rise_ns setup_wen_fall_ns setup_wen_rise_ns
print hold_a_rise_ns hold_a_fall_ns hold_cen_fall_ns hold_cen_rise_ns hold_wen_fall_ns hold_wen_rise_ns
if broken = 0
  let setup_ns = vecmax(setup) * 1e9
  let hold_ns = vecmax(hold) * 1e9
  print setup_ns hold_ns
end
.endc
