# TIA phase margins depend on what ngspice tried before the ramp

The tia testbench finds each operating point with `optran 1 1 1`: Newton, gmin stepping and source stepping all fail, then the supply ramp lands on the biased state. Leaving out the failing steps would halve its CPU time, so this was tried at tt on the schematic netlists with the extracted core, in run T1 of the CPU time document (copies of the decks of commit ce09833):

| Route before the 4 ns ramp | 85 C DM margin | 85 C CM margin | 85 C transimpedance | -20 C CM margin | CPU time, 85 C |
|---|---|---|---|---|---|
| Newton, gmin and source stepping (as in CI) | 88.57 deg | 68.88 deg | 3624.1 ohm | 67.37 deg | 41 s |
| Newton and gmin stepping | 89.09 deg | 73.74 deg | 3604.3 ohm | 67.37 deg | 50 s |
| Newton only | 90.00 deg | 82.16 deg | 3569.9 ohm | 67.39 deg | 18 s |

Every operating point passed the testbench's own checks, node voltages and currents were the same, and the input pair's gpi was 1.13 and 1.75 times ib/VT in the first and last rows. What differed is gpi and gmu of the HBTs: gmu of both input devices was 4.1 times larger after the Newton-only route, with gm and every current unchanged. This is the state of the note on small-signal parameters after the supply-ramp operating point, at a smaller factor that the gpi check lets through. At -20 C the three routes agree.

So the 85 C common-mode margin of the CI runs carries an uncertainty of about 13 degrees from the simulator alone, and the transimpedance about 1.5%. The route was left as it is, because any change moves these figures by more than the project allows without a reference to hold them to. A reference needs an operating point that is not found by a ramp, and Newton and gmin stepping both fail on this testbench (see the note on the chain testbench running without Newton for why). KLU, which saves a quarter of the chain's time, left the tia testbench's ramp running for more than ten minutes at tt, so it is not used there either.
