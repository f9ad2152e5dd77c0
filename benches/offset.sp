* nutsa sense amplifier offset: column alone, binary search on the bitline difference

.param vdd=1.2 vdda=1.35
.param dv=0 te=50p
* mean drop of the two bitlines below VDD when SAE fires
.param cm_drop=80m

Vvdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* A read stream leaves the inner nodes about a threshold below VDD with the input pair half on, not near VDD as
* the operating point does, so the amplifier first decides once on a 100 mV split of the other sign (dh) and then,
* after the 3 ns with SAE low that a 250 MHz cycle leaves between decisions, on the searched difference dv.
.param dh=-0.1

* bitlines held through 2 kohm near the precharge level
Vbl pbl 0 PWL(0 {vdd - cm_drop + dh/2} 1n {vdd - cm_drop + dh/2} 1.1n {vdd - cm_drop + dv/2})
Vblb pblb 0 PWL(0 {vdd - cm_drop - dh/2} 1n {vdd - cm_drop - dh/2} 1.1n {vdd - cm_drop - dv/2})
Rbl pbl bl 2k
Rblb pblb blb 2k

* precharge off, writes off, every wordline low, SAE from 0.2 to 0.7 ns and again at 3.7 ns
Vpchb ppchb 0 {vdd}
Vlow plow 0 0
Vsae psae 0 PWL(0 0 0.2n 0 {0.2n+te} {vdd} 0.7n {vdd} {0.7n+te} 0 3.7n 0 {3.7n+te} {vdd})
XBPCHB pchb ppchb vbench 0 sg13g2_buf_4
XBWE we plow vbench 0 sg13g2_buf_1
XBDT dt plow vbench 0 sg13g2_buf_1
XBDC dc plow vbench 0 sg13g2_inv_1
XBSAE sae psae vbench 0 sg13g2_buf_8

XDUT 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pchb we dt dc sae so sob bl blb vdd 0 nutsa_column

* its own output latch as the load, placed below the column
XLOAD so sob 0 q vdd 0 nutsa_outlatch
* about 10 um of minimum-width Metal2 from the column's edge to the latch: 2 um2 at 18.18 aF/um2 and 20.4 um of
* edge at 34.80 aF/um, the kit's Metal2 extraction coefficients; equal on both sides as the routes are mirrored
XCSO so 0 cparasitic c=0.75f
XCSOB sob 0 cparasitic c=0.75f

.control
let low = -0.03
let high = 0.03
let step = 0
while step < 9
  let middle = (low + high) / 2
  alterparam dv = $&middle
  reset
  * steps of at most 20 ps, so the 3 ns between the two decisions, when little moves, takes half the steps of a
  * 10 ps cap; on the nominal column and two mismatch samples at fast a 5 ps cap found the same offsets
  * (doc/notes/cpu-of-the-mask.md)
  tran 10p 4.7n 0 20p
  let last = length(time) - 1
  * SOB falls when the amplifier sees BL above BLB
  if v(so)[last] > v(sob)[last]
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
* an offset at the end of the search is no figure
let offset_mv = (low + high) / 2 * 1000
if abs(offset_mv) < 29.9
  print offset_mv
else
  echo error: the offset reached the end of the search
end
.endc
