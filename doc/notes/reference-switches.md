# Reference switches that follow their own current

The TIA's common-mode reference vref and the mixer's quad bias vbias are each a diode branch fed by a PMOS mirror, with an NMOS switch that opens the branch in standby so that the node rests at the hold. Both switches took their gates from the ib lines through an RC filter. At a standby the bias cell's mirror gate goes to vcc first, so the reference currents fall by 96% within about 20 ns, but the ib lines then stay a few hundred millivolts up for about a microsecond, and an NMOS gate on them stays above threshold. For that microsecond the diodes pulled vref and vbias a VBE above ground. A rest timer in standby_hold covered it by stretching every standby until the blocks had reached their held state, which made the enable after a short standby late: 2.25 to 3.52 us at tt, 3.21 us to more than 4 us at slow and 1.82 to 2.93 us at fast after pd pulses of 50 ns to 1 us (pulse testbench, scratch runs on the cells of commit b1f8346). The same collapse as the receiver entered standby at ff and 1.89 V put 1.50 to 1.59 V on the TIA error pair, and xq5 saw 1.53 V at ss, 1.89 V, -20 C when vcc came back with vdig up and pd low.

Attempts, each with the timer removed unless said, in pulse runs at tt, slow and fast (-20 and 85 C each) and sequence runs at ss_top_cold and fast_cold, all scratch runs on the schematic with the extracted core:

1. A PMOS on each mirror's gate (the TIA's load, the mixer's pgate) into a resistor to ground. Settling went to 0.19 to 0.55 us, but in standby the PMOS held its drain at ground with its source at vcc: 1.89 V from drain to source at fast. A PMOS on vcc cannot drive a gate that rests at 0 V.
2. An npn copy of the TIA's reference sink against a starved PMOS on vdig, and an inverter. At fast and -20 C the pull-up out-ran the copy, the switch never closed, vref sat at vcc and lifted the hold to 1.72 V; where the copy won, it saturated and took base current off the ib line. The same runs showed that after a 200 ns standby the bias cell's core collector ca still holds its charge, so the core restarts within nanoseconds while the cascode gates pk are still high: xmkb saw 1.69 V at tt, 85 C.
3. The copy into a PMOS mirror on vdig and 300 kohm, so no device of the detector sees more than vdig and the copy never saturates. The switch now closed at once at enable, before the PMOS reference was up, and pulled vref from the hold to 0.90 V: 1.54 to 1.56 V on xq6 at ff, 85 C. With the timer kept it cured the fast_cold sequence (1.47 V) but not the vcc return at ss_top_cold (1.53 V), and lifted that corner's MOS figure from 1.62 to 1.67 V.
4. The detector of attempt 3 with two inverters after it, so the switch gate rises in about 30 ns and falls in a few. Then, one fault at a time:
   - The mixer's vbias still collapsed, and X fell under the quad (1.62 V from collector to emitter at tt, -20 C) and the bleed PMOS (1.64 V). The same detector, as a cell replica_switch on the ib_mix line outside the drawn core, drove the replica switch through a new core port, repon, and cured it. A detector inside the core needs an npn, resistors of 40 and 300 kohm and six MOS in a well on vdig, for which the core has no room; replica_switch copies the mixer's own reference diode at the same ratio.
   - A series NMOS in the bias core's reference, on only once pk was low, cured the 200 ns case but cut the core as vdig sagged while enabled (1.71 V on the cascodes at ss_top_cold). A clamp that held ca at ground while pk was high did the same at enable and let go with vdig, but at ss and -20 C pk decays slowly through its last few hundred millivolts, and the clamp held the core at a quarter of its current at the end of the TIA testbench's operating-point ramp. With the clamp's gate squared by two inverters, the 2 us supply ramp at slow gave 1.503 V on an HBT and bias settling of 0.88 us.
   - Without the timer the bias started 0.25 us after vcc came back with vdig up at fast_cold, before the TIA's vref and input common mode had followed the hold through 100 and 160 kohm and the IF load, and xq5 saw 1.60 V. A 3 pF power-on capacitor cured it but pushed the start past the 4 us operating-point ramp of the TIA and LNA testbenches. A 33 kohm hold for vref cured it instead (1.45 V), and the vcc return at ss_top_cold with it (1.41 V).
   - Feeding the standby logic from the ladder's middle tap instead of the hold while vdig is lost brought the bias cascodes at ss_top_cold to 1.64 V but put 1.56 V on an HBT, and was dropped.

With the fourth design the pulse testbench settled in 0.20 to 0.55 us at every CI corner, every device stayed in its rating there, and the sequence crossings at fast_cold and ss_top_cold held their HBTs under 1.45 V (a CI run in a clone of the design's commit, with the plain clamp: every receiver row met except the TIA testbench at slow, -20 C, where the core did not start, and the core's own configuration failed because its testbench held replica_switch, which has no layout). It was not landed, for three reasons: the squared clamp's ramp figure above; the bias cell's cascodes xmka and xmkb reached 1.657 V (against 1.65 V; 1.620 V before) as vdig was lost while enabled at ss, 1.89 V, -20 C, where the cascode gates pk sit at the standby logic supply, taken from the hold, and the cascode sources rise a threshold above them; and that CI run took 29 min 46 s and 217 CPU minutes, over the budget, with its 28 chain runs at 275 s each on average. The chain's time is not the design's: scratch runs of the chain at tt and at tt, -20 C took 254 to 343 s with this design and 274 to 350 s with the cells before it, against 116 s in run Q, for a reason not found.

So the rest timer stays, with its two misses on signoff/pending. The next attempt starts from the fourth design and needs a clamp for ca that releases cleanly at ss and -20 C, a standby logic supply for the vdig-lost state that keeps pk lower without starving an HBT, and the reason for the chain's varying CPU time.
