# Bias cell start-up latch

In the cold at tt and ff the bias cell had a second stable state in which the start-up stayed on and the core carried 1.2 to 1.9 times its design current. The start-up device xmst, with its gate at vdig, sank more than the PTAT current, so the mirror overdrove xqa, which saturated, held ca low and never released the start-up through xms2. The same state kept Newton from converging on the whole receiver at -20 C.

xmst is now 0.15 um by 4 um, which injects a few microamps, well under the PTAT current, and is still enough to leave the zero-current state. The receiver's operating point at -20 C then converged at tt, and every start in the power testbench still reached the design current. A loop-break search on the cell as it now stands (run B1 below) finds the designed state alone at every corner and vdig tried, so the latched state is gone. With ca held at 0 V and the start-up fully on, the core now carries only 0.11 (slow, vdig 1.08 V) to 0.18 (fast_cold, vdig 1.32 V) times its design current (run B3 below), far too little to saturate xqa.

## Loop-break search

benches/bias_states.sp holds the core collector ca with a voltage source in the whole receiver, enabled with pd low and vdig present, with the LO and RF off and the IF loaded as in the power testbench. With ca held, every other node of the cell has one solution, so the current that the cell pushes into ca is a single-valued function of ca, and each of its zeros is a DC state of the closed loop. ca carries the loop's dominant pole (xcc), so we count a zero where that current falls with rising ca as stable and one where it rises as unstable. The sweep runs from 0 V to vcc in 1 mV steps with self-heating on, which is the kit default. The core current is the drop across xrb over VT ln 8 at the ambient temperature, as in the power testbench. The deck also prints the lowest dip of the returned current below the highest state. This dip is the margin against a further pair of states, because a dip under zero would add a stable and an unstable zero.

`make bias-states` runs the deck at tt, slow and fast, at the cold crossings fast_cold, ff_wcs_cold and ss_bcs_cold, and at tt at -20 C (tt_cold in crossings/crossings.toml), each at vdig 1.08 and 1.32 V. The table is run B1 (`make bias-states BIAS_STATES_JOBS=1` at commit 9e66956, schematic with the extracted mixer core).

| Corner | Temperature | vdig | DC states | ca | Core current / design | st | Stable | Lowest dip |
|---|---|---|---|---|---|---|---|---|
| tt | 27 C | 1.08 V | 1 | 0.743 V | 1.050 | 1.0 mV | yes | 1.15 uA |
| tt | 27 C | 1.32 V | 1 | 0.722 V | 1.050 | 1.9 mV | yes | 1.60 uA |
| slow | -20 C | 1.08 V | 1 | 0.701 V | 1.048 | 0.8 mV | yes | 1.12 uA |
| slow | -20 C | 1.32 V | 1 | 0.687 V | 1.048 | 1.7 mV | yes | 1.65 uA |
| fast | 85 C | 1.08 V | 1 | 0.848 V | 1.051 | 1.2 mV | yes | 1.13 uA |
| fast | 85 C | 1.32 V | 1 | 0.816 V | 1.052 | 1.9 mV | yes | 1.58 uA |
| fast_cold | -20 C | 1.08 V | 1 | 0.625 V | 1.040 | 1.4 mV | yes | 1.42 uA |
| fast_cold | -20 C | 1.32 V | 1 | 0.614 V | 1.040 | 2.4 mV | yes | 2.02 uA |
| ff_wcs_cold | -20 C | 1.08 V | 1 | 0.584 V | 1.051 | 1.6 mV | yes | 1.40 uA |
| ff_wcs_cold | -20 C | 1.32 V | 1 | 0.575 V | 1.051 | 2.8 mV | yes | 2.02 uA |
| ss_bcs_cold | -20 C | 1.08 V | 1 | 0.747 V | 1.037 | 0.6 mV | yes | 1.14 uA |
| ss_bcs_cold | -20 C | 1.32 V | 1 | 0.728 V | 1.037 | 1.5 mV | yes | 1.73 uA |
| tt_cold | -20 C | 1.08 V | 1 | 0.660 V | 1.044 | 1.1 mV | yes | 1.28 uA |
| tt_cold | -20 C | 1.32 V | 1 | 0.648 V | 1.044 | 2.1 mV | yes | 1.84 uA |

The dip lies at the handover from the start-up to xmnd, where xms2 has pulled st most of the way down. We wrote two sweeps out in full (run B3, the B1 decks of fast_cold at vdig 1.32 V and slow at 1.08 V with a wrdata line added, run with `ngspice -b`). The dip sits at ca = 0.28 V with st at 0.27 V in the first and at ca = 0.35 V with st at 0.38 V in the second, and the core there carries 0.05 and 0.04 times its design current. It is smallest at vdig 1.08 V at every corner.

To check that the deck finds the latched state where it exists, we put back the first-cut start-up device (xmst 0.5 um by 1 um) in the cells of the decks that signoff wrote for the deck of 9e66956 (run B2, scratch, `ngspice -b`). At fast_cold and vdig 1.32 V it then finds three states: the latched one at ca = 0.022 V with st at 1.29 V and 1.86 times the design current (stable), a middle one at 0.239 V (unstable) and the designed one at 0.614 V with 1.040 times (stable). At tt_cold and vdig 1.08 V the latched state carries 1.11 times the design current at ca = 0.061 V. At tt_cold and vdig 1.32 V that sweep failed at its first point.

### Solver

Every run of B1 met the HBT's NaN once on the first Newton iteration. Dynamic gmin stepping was needed once in each run at 27 and 85 C and three times in each cold run, and it always completed. No run fell back to true gmin stepping, source stepping or the transient op, and each run took 12 to 18 s. The sweep must start at 0 V. In scratch runs at tt and vdig 1.2 V on the testbench's netlist of commit 2c91496 (run B0, `ngspice -b`), a sweep started at the top, or at 1.2, 1.0 or 0.8 V, failed Newton and every stepping, and the transient op stopped on 'timestep too small' in xqtop of the hold ladder. An explicit `optran` before the sweep does not help. It found the first point, but ngspice-45 then solved every later point with all sources at 0 V, so the deck checks vcc and vdig at every point. Also in run B0, at fast_cold and vdig 1.32 V with the first-cut xmst, the default itl2 of 50 let the sweep stop at ca = 2 mV after every stepping had failed, so the deck sets itl2 to 500.

