# Q fell 0.22 ns later than it rose

## Symptom
In the read bench at typical (schematic, `signoff sim signoff/nutsa.toml read --corner typical`, 27 C), Q rose
0.12 ns after DCLK but fell 0.34 ns after it.

## Cause
The output latch drives Q from QN. A set pulls QN low through its NMOS stack, so Q rises at once. A reset pulls QI
low, and QN then has to be raised by the keeper PMOS on QI, which was 0.15/0.26 um.

## Fix
The keeper PMOS became 0.40/0.13 um and the set and reset stacks 1.0 um, twice as strong as the keeper they fight.
Both edges of Q now follow DCLK by about the same delay.
