# TIA stability testbench on the PTAT bias

The tia testbench measures the phase margins of the TIA's differential and common-mode loops with Tian probes, with the mixer core at the inputs and the IF load at the outputs, and the transimpedance on a second, closed copy. Both copies are now biased from one ptat_bias, wired as in the receiver: standby_hold makes the switched vdig, the power-on pd and the stack hold, and the blocks rest on them. The open copy takes ib_mix and ib_tia, and the closed copy takes the two outputs that the LNA and LO buffer load in the receiver. The four outputs are identical mirror branches, so every output carries its receiver load and only one core has to start. pd is tied low through a kit resistor and vdig comes from its own source. Apart from two nodes of the bias cell used by the check below (the core resistor's top, eb, and the start-up node, st), the bench uses only the ports of its cells.

## Operating point

Newton, gmin stepping and source stepping fail at most corners, so the deck uses the fallback of the chain testbench, a 2 us supply ramp, with a 2 ns step (`optran 1 1 1 2n 4u 2u`). With a 10 ns step the ramp stopped on 'timestep too small' in the top diode of the hold ladder at ff with worst-case passives and -20 C. Note that this ramp is not a power-up. It starts from whatever the failed source stepping left behind, and a ramp from all nodes at 0 V (`optran 0 0 0`) stopped on 'timestep too small' in xqcd of the bias cell. The power testbench remains the one that shows the start-up.

Two ngspice-45 traps shaped the control section:

- After an operating point found by the ramp, the next analysis runs with every source at 0 V and gives no warning. A second `op` returns 0 V on every node including vcc, a second `tran` starts from an unpowered circuit, and an `ac` linearizes the unpowered circuit. The deck therefore issues `reset` before every analysis.
- Each `ac` solves its own operating point, and the route is not always the same as the first one, because the HBT's NaN on the first Newton iteration is only reported and met once. With an earlier version of the deck, one run (ss with best-case passives at -20 C) needed the ramp for its first analysis and converged without it for the others.

So no operating point is trusted that was not itself checked. `keepopinfo` saves the operating point of each of the five analyses (op1 to op5), and the deck checks every one of them before it prints any figure. If any fails, it prints no figure and exits with an error.

| Quantity | Accepted | Seen in the runs below |
|---|---|---|
| drop across the core resistor over VT ln 8 | 0.95 to 1.15 | 1.036 to 1.064 |
| start-up node st | below 0.3 V | under 2.4 mV |
| current into the bias supply pin (bias cell and holds) | 150 to 600 uA | 269 to 457 uA |
| supply current of each copy (mixer and TIA) | above 1 mA, copies within 1% | 1.73 to 3.35 mA |
| TIA inputs, both copies | 1.1 to 1.45 V | 1.194 to 1.339 V |

A dead core or TIA leaves the TIA inputs near the hold through the standby holds, which is inside the input window, so the currents are checked too. The start-up node is checked because of the second state of the bias cell described below, which the core drop alone separates by as little as 14%.

The bench sets no nodeset. In every run below, all five operating points were identical to the printed digits. Every log holds one "temperature limiting function received NaN" from the first Newton iteration and the warnings of the failed stepping before the ramp, and none holds a failed measure or an error.

## Results

The runs were made on the work tree of 715547a with the standby-hold rework of the cells not yet committed. They used `--schematic`, because the drawn mixer core has no hold label yet and its extraction stops there. Each line is one `signoff sim signoff/rx.toml tia --corner NAME --schematic`, which runs -20 and 85 C. The crossings come from a scratch copy of the configuration with three added corners: ss_bcs (ss, best-case passives, 1.71 V, vdig 1.08 V), ff_wcs (ff, worst-case passives, 1.89 V, vdig 1.32 V) and ff_low (ff, best-case passives, 1.71 V, vdig 1.08 V).

| Corner | Temperature | dm_pm_deg | cm_pm_deg | zt_ohm | Core drop / VT ln 8 | Hold | TIA inputs |
|---|---|---|---|---|---|---|---|
| tt | -20 C | 88.0 | 68.8 | 3579 | 1.044 | 1.248 V | 1.201 V |
| tt | 85 C | 89.5 | 75.0 | 3595 | 1.056 | 1.361 V | 1.325 V |
| slow | -20 C | 89.7 | 82.7 | 3850 | 1.047 | 1.226 V | 1.194 V |
| slow | 85 C | 90.2 | 73.9 | 3917 | 1.059 | 1.318 V | 1.310 V |
| fast | -20 C | 87.5 | 65.9 | 3255 | 1.040 | 1.270 V | 1.209 V |
| fast | 85 C | 88.7 | 72.3 | 3276 | 1.052 | 1.401 V | 1.339 V |
| ss_bcs | -20 C | 87.9 | 67.7 | 3245 | 1.036 | 1.243 V | 1.194 V |
| ss_bcs | 85 C | 93.9 | 111.2 | 3125 | 1.041 | 1.362 V | 1.331 V |
| ff_wcs | -20 C | 88.3 | 71.6 | 3900 | 1.051 | 1.253 V | 1.211 V |
| ff_wcs | 85 C | 88.3 | 64.0 | 3979 | 1.064 | 1.351 V | 1.322 V |
| ff_low | -20 C | 88.0 | 68.9 | 3242 | 1.040 | 1.251 V | 1.198 V |
| ff_low | 85 C | 89.3 | 70.2 | 3269 | 1.050 | 1.358 V | 1.317 V |

Both loops keep at least 64 degrees everywhere. Two things stand out. At 85 C the TIA inputs sit at 1.31 to 1.34 V, above the expected 1.2 to 1.3 V. At ss_bcs and 85 C (1.71 V) the loop gains at 10 kHz fall to 10 (differential) and 4 (common mode), against 17 to 27 and 31 to 386 elsewhere, so the common mode is barely regulated there. The testbench takes 124 to 241 s of CPU (user time of the runs above) a corner for both temperatures, 222 s at tt, against 29 s at tt with the resistor bias on the committed cells.

## DC states

A second DC state would be a silicon risk, so we looked for every state of the bias cell and of the TIA's common-mode loop in scratch decks. Most of this was done on the committed cells of 715547a and then repeated on the reworked cells where it mattered.

**Bias cell.** We broke the loop at the core collector ca with a voltage source, swept it from 0 to 1.5 V in 1 mV steps and took the zeros of its current (self-heating off so that the sweep converges). With the committed cell alone and 15 kohm loads there is one state, the designed one, at ss (both passive sets), at tt from 27 C up and at every corner at 85 C. In the cold at tt and at ff there are three:

| Case (committed cell) | Designed state | Middle state | Start-up latched state |
|---|---|---|---|
| tt, -20 C | ca 0.66 V | ca 0.26 V, unstable | ca 0.04 V, st at vdig, 1.24 times the design current |
| fast, -20 C | ca 0.62 V | ca 0.24 V, unstable | ca 0.02 V, st at vdig, 1.62 times |
| ff_wcs, -20 C | ca 0.58 V | ca 0.25 V, unstable | ca 0.02 V, st at vdig, 1.92 times |
| fast, 27 C | ca 0.70 V | ca 0.16 V, unstable | ca 0.05 V, st at vdig, about 1.2 times |

The latched state was real. With self-heating on, a deck held ca at that state through a switch and then released it, and the cell stayed there for 10 us. The start-up's off switch xms2 is driven by ca. If xmst at full gate drive (st at vdig) sinks more than the PTAT current through xqcd, the mirror overdrives xqa, which saturates and holds ca low, so the start-up is never released. That happens with fast NMOS, a high vdig and low temperature. With the loop broken the same way in this testbench, the reworked cell (xqcd's base on the hold) still had the state, at 1.28 times the design current at tt and -20 C and 1.74 times at fast and -20 C, where the TIA inputs also rose to 1.49 V. That search was made before xmst was cut to 0.15 um by 4 um. With the cells as they now stand, the bias states testbench breaks the loop at ca in the whole receiver and finds the designed state alone at tt, slow, fast, the three cold crossings and tt at -20 C, each at vdig 1.08 and 1.32 V, with the core at 1.037 to 1.052 times its design current (run B1, `make bias-states BIAS_STATES_JOBS=1` at commit 9e66956, schematic with the extracted mixer core). The note on the bias cell start-up latch, section Loop-break search, gives the table.

With the committed cell, which state the start-up leaves depends on how fast vcc rises once vdig is up:

| Start (committed cell) | tt, -20 C | fast, -20 C | ff_wcs, -20 C | fast, 27 C |
|---|---|---|---|---|
| vcc and vdig ramp together over 2 us, then pd high and low again | designed | designed | designed | designed |
| vcc and vdig together over 0.2 us, or vdig 2 us after vcc | designed | designed | designed | not run |
| vdig up, then vcc over 20 us or 0.2 us | designed | designed | designed | designed |
| vdig up, then vcc over 100 ns | designed | designed | latched | designed |
| vdig up, then vcc over 50 ns | latched | latched | latched | designed |
| vdig up, then vcc over 10 or 20 ns | latched | latched | latched | latched |

A quasi-static sweep of vcc from 0 V up to the supply and back down, with vdig up, follows the designed state both ways without hysteresis (tt, fast and ff_wcs at -20 C). Once latched, the cell stays there until the next pd pulse, and a 2 us pd pulse brought it back to the designed state at tt and ff_wcs at -20 C.

The rework's power-on standby holds the bias cell in pd for about a microsecond after vcc is sensed, so every power-up now looks like an enable. In this testbench with the reworked cells, every start tried left the designed state: a 10 ns vcc edge after vdig (tt, fast and ff_wcs at -20 C, fast at 27 C), a 50 ns edge (tt, -20 C), a 2 us ramp (ff_wcs, -20 C), and dips of vcc to 0.8 V for 2 us (tt, fast and ff_wcs at -20 C) and to 0.5 V for 0.5 us (tt, -20 C), all with 10 ns edges. The latched state still existed then, but no start tried reached it. Keeping xmst's current below the PTAT current at the cold, fast corner has since removed it (run B1). Releasing the start-up from a sensed current rather than from ca would close it for good.

**TIA common-mode loop.** With the loop broken at the source gate of the committed TIA (swept from 0.3 V to vcc, bias from kit resistors, self-heating off), the gate current crosses zero once at every one of the twelve corner and temperature cases. The common-mode loop therefore has one DC state, and the NaN and failed stepping met there before were the solver's starting point, not a second state of the circuit.

**Whole deck.** On the committed cells, a plain operating point without the ramp reached the designed state at -20 C at every corner and at 85 C for ss_bcs and ff_low, and failed elsewhere at 85 C. On the reworked cells it fails everywhere except ff_wcs at 85 C. A nodeset on the latched state of the bias cell (committed cells, tt and fast at -20 C) still ended in the designed state after gmin stepping. So a nodeset neither hides nor finds the latched state here, the solver simply never reports it, and the check on st is what would catch it.
