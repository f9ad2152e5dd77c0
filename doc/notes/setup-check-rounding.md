# The model flagged an input at exactly the published setup

## Symptom
In the rule testbench (tests/model/rules_tb.sv), a read whose A moved exactly 0.10 ns before the rising edge at
10.0 ns counted one violation, left Q unknown and made every word unknown. The same input moved exactly 0.15 ns
after the edge passed the hold check. A masked write whose A, WEN, D and BWEN all moved 0.10 ns before the edge
failed in the same way.

## Cause
The setup check compared `start - a_time >= t_setup` with no tolerance. In double precision 10.0 - 9.9 is
0.0999999999999996, just below 0.1. The hold check already allowed 1e-6 ns.

## Fix
Every setup check takes the hold check's tolerance (`>= t_setup - 1e-6`), commit a985fdf. The rule tests
legal_setup_read and legal_setup_write hold both edges of the window at exactly 0.10 and 0.15 ns, and both fail
on the model without the tolerance.
