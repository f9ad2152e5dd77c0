# Print step of the pattern bench

## Symptom
The pattern bench was the largest share of CI's CPU time: twelve ngspice runs of 130 ns (64 ns at 500 MHz) of the
whole macro, each about 6.7 minutes of one core at typical with `tran 20p`.

## Cause
The print step caps the simulator's internal step, so a 20 ps step forced small steps through the long quiet
stretches of each cycle. The pattern bench only counts errors, so it does not need the timing benches' step.

## Fix
The pattern bench steps at 50 ps. On the checkerboard half at typical (commit f429c63, extracted column) one run
took 403 s of one core at 20 ps and 253 s at 50 ps and at 100 ps alike, so 50 ps is kept as the smaller. The
planted read-cut fault (cut_at_window_start) on a copy gave 256 wrong bits at both 20 ps and 50 ps (`signoff sim
-j 2 signoff/nutsa.toml pattern --corner typical`, 2026-12-26), and the working macro no error at either. The
timing benches keep their 20 ps step.
