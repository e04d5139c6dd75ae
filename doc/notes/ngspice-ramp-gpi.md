# Small-signal parameters after the supply-ramp operating point

The TIA crossings at 85 C with vdig 1.08 V (tt, fast_low and ff_wcs_hot) printed no phase margin: the differential loop gain was 0.42 at 10 kHz instead of about 18, although every operating point passed the testbench's bias check. The same deck with a 2 ns step in the supply ramp of optran instead of 1 ns gave a differential loop gain of 17.9 and a common-mode loop gain of 41, with phase margins of 89.8 and 80.3 degrees.

The two operating points were compared node by node (`print all` after each `op`): no node differed by more than 16 uV. `show all` then compared every device. The currents, gm, go and capacitances of every npn13G2 agreed, but gpi and gmu of every npn13G2 in the circuit were 88 times larger after the 1 ns ramp. For the TIA's input pair that is a small-signal beta of 8 against a large-signal beta of 561. The ac runs therefore linearized a circuit that does not exist. The factor is the same for every device, so it is a state of the simulator left by the route to the operating point, not a second state of the circuit. The route is: Newton, gmin stepping and source stepping fail, then the ramp succeeds; with gmin and source stepping turned off the ramp itself failed.

Since the node voltages cannot show it, the tia and lna testbenches now check a small-signal parameter against a large-signal one on the operating point of each analysis: gpi times VT over the base current of the TIA input pair (both copies) and of the LNA's Q1. It is 1 to 2 when sound and was 64 in the failing run. Outside 0.5 to 4 the analysis is repeated after a ramp with the next step (4, 3, 1, 0.5 then 0.25 ns for the TIA since the hold capacitor and the bias cell's pk clamp went in, when single ramps at the six CI runs were sound with 4 and 3 ns everywhere and 2 ns stopped the run at fast and 85 C; 2, 1, 0.5, 4 then 0.25 ns for the LNA), and if no step gives a sound point the testbench prints no figure and fails. The chain and power testbenches are transients, which re-evaluate every device at each step, so this state cannot reach their figures.

Figures of the TIA testbench taken before this check may rest on the bad state. At the tt corner at 85 C the common-mode phase margin was 76.7 degrees after a 2 ns ramp and 86.3 degrees after a 1 ns ramp on the same cells; the checked testbench settles which of the two is sound.

The check found the state at tt and at fast at -20 C in CI, where the 2 ns ramp gave a sound point, and at several crossings. At ff with best-case passives, 1.71 V, -20 C and vdig 1.32 V, all three ramps ended in it (gpi 7 to 22 times ib/VT), so the testbench prints no phase margin there; that crossing stays on signoff/pending. Why the ramp leaves this state, and why a ramp's step decides it, was not found: the node voltages, currents and gm are sound in every case, and only the junction conductances are off.
