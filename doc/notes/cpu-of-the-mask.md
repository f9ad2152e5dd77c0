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
commit d5fc09a took 206.2 CPU minutes with the same figures. The budget stays missed by about 6 minutes and stands
in signoff/pending. What is left to cut changes what a row measures or how often: fewer mismatch seeds in the
model's offset, or fewer read bench points.
