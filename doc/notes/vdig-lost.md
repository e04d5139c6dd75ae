# vdig lost while vcc is up

A sensor node may switch vdig off while vcc stays up, or bring vcc up first. With vcc up and vdig at 0 V the old receiver had no defined state. In a DC operating point at the fast corner it drew 38 uA from vcc, drove 2.5 uA out of the vdig pin, and left the bias core's collector ca at 1.88 V, because the pd logic on vdig could neither stop the core nor hold the cascode gates. Enabled and then losing vdig for 10 us, it drew 33 to 90 uA and put 1.97 V from the cascode gate line pk to the mirror (fast).

The fix has four parts, all in standby_hold and ptat_bias.

- The logic supply vdig_on comes from the hold while vdig is lost. lost is an inverter on the hold that reads vdig, squared up by two more. A PMOS switch then joins vdig_on to the hold, a second switch in series with the vcc-sense switch opens vdig_on from the vdig pin, and its well sits on vdig_on so no junction conducts into a vdig pin at 0 V.
- ready, the power-on standby node, now charges from the vdig pin itself and is cleared while vdig is lost, so pd_core rises and the bias cell enters its staged standby on the hold supply.
- The vcc sense reads the hold instead of a node one leakage VBE under vcc. That node reached 1.66 V at tt, too much for the sense inverter's PMOS with vdig at 0 V. Two diodes under vcc were tried and failed, because in the cold the sense node then sat so low that the latching pull-down locked it down and the receiver never enabled. The hold falls with vcc through its ladder and capacitor, so the latch is no longer needed.
- When vdig falls fast while enabled, the pd logic sags with it and cuts the bias cell's reference before the staged clamps can act, and the core loop drove ca to 1.75 V (tt). A PMOS clamp now holds ca a threshold above mid, the ladder's middle tap at half of vcc, which the biased core never reaches. Its gate charge first lifted mid itself, so mid has 1 pF to vcc and 1 pF to ground.

With vdig falling in 100 ns this was enough. A fall over 1 us, nearer to a real regulator switching off, showed a brown-out: with lost set at 0.2 to 0.35 V the pd logic sagged with vdig to about 0.5 V, cut the bias cell's reference unstaged, the mixer's replica pulled vbias down, the bleed mirror stopped before the transconductor, and the bleed PMOS saw 1.66 to 1.77 V at every corner. lost now switches at 0.69 V (ss) to 0.88 V (ff), above the level where the logic sags, at the price of up to 92 nA drawn from the hold with vdig at 1.08 V (ff, 85 C), and 2 nA at tt.

With these, the sequence testbench (vcc first, vdig rising with pd high, vdig falling over 1 us while enabled, 11 us at 0 V, and back with pd low) draws 0.06 to 0.52 uA from vcc and 1.4 nA or less from the vdig pin with vdig at 0 V, and the worst device voltages at the CI corners are 1.476 V on an HBT and 1.539 V on a MOS (fast). The crossings that still miss or stop the solver are on signoff/pending.

Figures are from `signoff sim crossings/crossings.toml sequence --corner C` on the schematic with the extracted mixer core, on the working tree that brings this fix.
