# Setup applied by the read bench

## Symptom
After the data clock's gate was added to CLK, the read bench applied 0.115 to 0.124 ns of setup where it means to
apply 0.10 ns (setup_applied_ns at typical, slow and fast, commit a2d2b89), so its writes checked D and BWEN against
a longer setup than the datasheet gives. The hold applied to A, D and BWEN fell to 0.126 to 0.131 ns.

## Cause
The bench moves each input's source tskew later than the intended time at the pins, because the kit buffer on CLK
reaches its pin later than the buffers on the inputs reach theirs. The gate added 7.5 um to CLK, so its buffer
reaches the pin about 20 ps later than before. CEN and WEN now also drive the enable's gate and were later than A,
D and BWEN by about as much.

## Fix
The read bench, the pattern bench and the model's decks take two skews, 34 ps for A, D and BWEN and 12 ps for CEN
and WEN, set from the pin crossings of the read bench at slow and 85 C. The post still prints the longest setup and
hold that any pin was given.
