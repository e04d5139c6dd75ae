# Bias cell start-up latch

In the cold at tt and ff the bias cell had a second stable state in which the start-up stayed on and the core carried 1.2 to 1.9 times its design current. The start-up device xmst, with its gate at vdig, sank more than the PTAT current, so the mirror overdrove xqa, which saturated, held ca low and never released the start-up through xms2. The same state kept Newton from converging on the whole receiver at -20 C.

xmst is now 0.15 um by 4 um, which injects a few microamps, well under the PTAT current, and is still enough to leave the zero-current state. The receiver's operating point at -20 C then converged at tt, and every start in the power testbench still reached the design current. We did not repeat the loop-break search for the latched state after the change.
