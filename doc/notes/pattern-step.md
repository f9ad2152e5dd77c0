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

## Relative tolerance
With the mask the CI run of commit bd78545 took 208.3 CPU minutes, the pattern bench about 85 of them. The pattern
deck now sets reltol to 3e-3 against the default 1e-3. On the macro of commit bd78545 at typical (`signoff sim -j 2
signoff/nutsa.toml pattern --corner typical --at tclk=4e-9`) both halves took 715 s of CPU at the default and 550 s
at 3e-3, and 547 s at 5e-3, so 3e-3 is kept. The working macro gave no error at 3e-3 and at 5e-3, and a copy with
the planted read-cut fault (cut_at_window_start) gave 256 wrong bits at both, as at 20 and 50 ps before.
