# CPU time with the mask

## Symptom
The CI run of commit 68ba094 (fresh clone, empty HOME, 8 cores) took 207.6 CPU minutes by .ci/run's own `times`,
over the 200 that a 2-core machine can spend in its 120 minutes.

## Cause
The read bench gained a cycle for the masked writes, and every whole-macro run carries the mask's 288 devices, so
the read, pattern and model benches and the faults that rerun them each grew by about a tenth. The early-SAE fault
also failed to apply after the SAE driver's line moved, so that run did not even include its read.

## Fix
Two searches now cover only the range that their rows can reach, at their old resolution.

- The setup bench bisects over plus and minus 0.16 ns in six steps (5.0 ps) rather than 0.6 ns in eight (4.7 ps),
  with the edge at 0.5 ns; the far end of each search still has to act, so a setup or hold beyond 0.16 ns fails the
  run. At slow the setup moved from 0.0871 to 0.0888 ns and the hold from 0.0672 to 0.0710 ns.
- The offset searches (the offset bench and the model's) span plus and minus 30 mV in nine steps (0.12 mV) rather
  than 60 mV in ten. An offset at the end of the span prints no figure, so the run fails instead of reporting the
  bound; the largest of the 80 samples in the CI run of commit 7da7a52 is 14.7 mV.

The CI run of commit 7da7a52 took 199.4 CPU minutes (198 min 10 s user, 1 min 14 s system) and 31 min 37 s on 8
cores. The next run, on commit bd78545, which changed documents only, took 208.3, so the same work varies by some
4 % from run to run. The pattern bench then took a relative tolerance of 3e-3 (pattern-step.md), and the run of
commit d5fc09a took 206.2 CPU minutes with the same figures. The budget stayed missed by about 6 minutes.

## Third attempt: steps where nothing moves
Each offset search runs nine transients of 4.7 ns, and each spent some 300 of its steps in the 3 ns between its two
decisions, where the 10 ps print step capped the step and little moves. Runs of single-threaded ngspice side by
side on 8 cores, each deck run by hand from a `signoff sim` folder:

| Change | Check | Before | After |
|---|---|---|---|
| offset searches (the offset bench and the model's) step at most 20 ps, printing at 10 ps | nominal column and two samples at fast, also with a 5 ps cap | 30 s a search | 22 to 23 s; the 5 ps cap found the same three offsets, the 10 ps cap differed from it by one step on one sample |
| the same, 40 samples at fast (`signoff sim -j 4 signoff/nutsa.toml offset --corner fast`) | each sample against the 10 ps cap | sigma 7.41 mV, nominal 0.059 mV, 17.8 CPU min | sigma 7.48 mV, nominal 0.059 mV, 12.9 CPU min; 16 of 40 samples moved by one or two steps of 0.12 mV, by 0.009 mV on average |
| the model's eight mismatch samples searched in six steps (0.94 mV) rather than nine; its nominal keeps nine | typical, `signoff sim -j 1 signoff/nutsa.toml model --corner typical --at temp=27` | offset sigma 5.18 mV, offset search part 233 s | offset sigma 5.28 mV, 100 s; access error 0.613 % and nominal offset -0.059 mV unchanged |
| the setup bench's edge at 0.35 ns rather than 0.5 ns (the operating point is solved first) | slow, `signoff sim -j 1 signoff/nutsa.toml setup --corner slow` | 8 min 53 s user | 8 min 26 s user, all fifteen figures the same |
| the pattern bench at abstol 1 nA and vntol 10 uV | checkerboard half at typical, by hand | 13,569 iterations | 13,186 iterations; every Q bit within 1 mV and every Q edge within 0.05 ps |

Eight samples give a sigma to about a quarter of itself, and a step of 0.94 mV adds 0.27 mV rms of rounding, which
moves a 5 mV sigma by about a thousandth. The three decks of the first row ran side by side under one
load and compare; the before and after of the 40-sample and model runs ran under different loads, with more runs
beside the before, so they overstate the saving, and the CI run below gives the figure that counts.

Tried and dropped: in the pattern bench a 200 ps cap on the step (12 % fewer iterations, but Q edges moved by up to
86 ps and SAE by 11 ps), a larger trtol (with the 200 ps cap it read 8 wrong bits on the working macro), and the
trapezoidal method (3 % fewer iterations, Q edges moved by 14 ps). The pattern bench's load time is 91 % of its run:
ngspice evaluates every PSP device at every iteration, so what is left is the number of iterations.

## The CI runs of the third attempt
This session's machine is slower than the one of the runs above. The pattern deck of the checkerboard half at
typical took 342 s of one core alone here (13,186 iterations), 429 s beside three other runs and 503 s beside about
nine, where the earlier machine took about 275 s a half with two runs side by side (550 s for both, pattern-step.md).
So the same work was run twice here, each time `.ci/run` in a fresh clone with an empty HOME on 8 cores, once on
commit d985ed3 (the circuits and benches before the attempt) and once on commit 7d01dc1 (with it):

| Commit | CPU (min, user and system) | Wall (min) | model | offset | setup | pattern | read |
|---|---|---|---|---|---|---|---|
| d985ed3, before | 356.3 | 50.2 | 58.0 | 50.1 | 41.9 | 151.6 | 82.8 |
| 7d01dc1, after | 358.9 | 49.5 | 49.8 | 39.9 | 44.7 | 167.2 | 90.7 |

The benches' columns are the run times of each bench's runs added up, from the times of the files in each run's
folder, the pattern's two halves each; with eight or more runs on 8 cores they add up to more than the CPU time. Both
runs printed the same figures but the offsets and the hold at typical (0.05456 against 0.05458 ns). The model and
offset benches' runs took 18 minutes less, as the hand runs foretold, but the whole run did not fall: the pattern
and read runs, which shared the machine with them, took 23 minutes more. On this machine the CPU time of the whole
run is set less by the work than by how many runs share the cores, and 356 to 359 CPU minutes is far over the 200
that the plan allows; on the earlier machine the same work took 199 to 208. The budget stays open in signoff/pending
with its three attempts. A 2-core run of the whole of .ci/run, which would show what the budget is for, was not made:
the pattern deck alone took 0.68 of its time beside nine runs, so such a run would need some 240 CPU minutes,
two hours on two cores, more than the session had left.
