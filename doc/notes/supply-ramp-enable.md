# Enable after a fast supply ramp

The rows hbt_vce_ramp and mos_voltage_ramp missed at slow, and so did the sequence testbench's device rows, because the receiver is enabled while the ladder hold has not settled. The ladder carries leakage-level current, so after vcc rises it approaches three quarters of vcc from below only logarithmically in time. Two to four microseconds after a 2 us ramp it sits near vcc - 0.6 V instead of vcc - 0.45 V, and at -20 C it takes milliseconds to close the gap. An upper HBT then sees 0.6 V plus its VBE at the enable edge, and the quad and the LO followers reach 1.57 V at slow. After a long standby the same edge stays within 1.5 V at every CI corner, and a 200 us ramp stays under 1.37 V.

Four attempts, all in the power testbench at slow (ss, worst-case passives, 1.71 V, -20 C); the fourth met both rows:

| Attempt | Change | Ramp VCE | Ramp MOS |
|---|---|---|---|
| 1 (first circuits) | holds from vdig, bias starts during the ramp | 1.66 V, LO followers | 1.68 V, bleed PMOS |
| 2 | holds from vdig switched off while vcc is down, npn mirrors in the TIA | 1.68 V, LO followers | 1.69 V, bleed PMOS |
| 3 | holds from the vcc ladder, power-on standby of about 1 us, replica switch delayed 30 ns, 1 pF on vbias | 1.57 V, quad and LO followers | 1.67 V, bleed PMOS |
| 4 | the ladder made a compensated divider: 24 pF from vcc to the hold through 10 kohm, and the filter capacitors of the LNA cascode base and the LO follower bias split three to one between vcc and ground | 1.34 V (CI run O, commit fb57c9a) | 1.32 V (the same run) |

Along the way we also tried a larger top diode in the ladder (faster settling but a higher standby hold, so the devices below it came too close to 1.5 V at 85 C), a longer power-on standby (the hold creeps too slowly for a few microseconds to matter in the cold), a 300 ohm resistor in the mixer sink cascode's collector (no change, because the peak comes before the current), no replica delay (worse ramp) and a slower bias core (worse everywhere). What would close it is a hold that settles quickly from below and still carries no standby current, or a soft start of the bias that lets the blocks' own bias generators lift their bases before the sinks pull the emitters down.

A later change made the ramp worse at tt. The TIA's input holds now return to vref rather than to the hold, to keep the common-mode loop alive at ff and 85 C (see the note on the TIA common-mode loop through the hold). After a 2 us ramp the inputs then charge through 160 kohm and vref's own 100 kohm, so at the end of the ramp at tt they sit at 0.58 V while the hold is at 1.08 V, and the TIA error pair xq5 and xq6 sees 1.53 V from collector to emitter, against 1.42 V before. Input holds of 40 and 80 kohm did not help (1.54 V), because vref itself lags the hold. At slow the ramp figure stays at 1.58 V on the quad and the LO followers. Both rows stay pending; a dead common-mode loop at a CI corner was the worse fault.

## Attempt 4: a compensated ladder

Read in a transient at slow, the hold sat at 0.98 V at the enable edge after a 2 us ramp, against the 1.14 V it holds after a long standby, and the LO follower bias, the mixer's vbias and the TIA's vref sat with it. The ladder's top diode had to charge the hold's loads, about 7 pF of hold resistors' filter capacitors, bases and the TIA's input holds, with leakage-level current.

A capacitor from vcc to the hold turns the ladder into a compensated divider, as in a probe: while vcc ramps, the capacitors divide it, and the diodes only have to keep the level afterwards. Its size is set against the loads. 9.5 pF lifted the hold during the ramp but lost the charge to the loads afterwards (1.59 V ramp VCE at slow); 24 pF met both rows (1.43 V). The two largest loads were then made to divide vcc on their own: the LNA cascode base's 2 pF RF ground and the LO follower bias's 1.35 pF filter now go three parts to vcc and one to ground, which are the same AC ground and leave the hold about 5 pF of load (read from the hold's share of vcc early in the ramp). With that split, 16 pF was enough at the CI corners but left the sequence testbench's enable edge at 1.503 V at ff with worst-case passives, 1.89 V, -20 C and vdig 1.08 V, so the capacitor stays at 24 pF (127 by 127 um of MIM).

A 10 kohm resistor in series with the capacitor bounds the surge into the ladder at a supply edge. Without it, no supply-ramp operating point of the tia testbench (optran) at fast and -20 C was usable: the 1 and 2 ns ramps ended in NaN and the 0.5 and 0.25 ns ramps in an unsound small-signal state; see the note on the hold capacitor and the ramp operating point.

In the power and sequence testbenches at tt, slow and fast the ramp VCE is now 1.29 to 1.34 V and the ramp MOS voltage 1.32 to 1.52 V, and the sequence testbench's VCE 1.29 to 1.34 V (working tree of the commit that brings the change, `signoff sim signoff/rx.toml power sequence lna tia --corner tt,slow,fast -j 8`). The standby edge improved too: hbt_vce_standby went from 1.496 to 1.434 V at fast.

One mechanism remains at every enable edge and is now harmless at the CI corners. The TIA's vref PMOS turns on with the TIA's bias while the switch under vref's diode stack closes about 50 ns later, so for those 50 ns vref rises to within 40 mV of vcc, and the common-mode loop lifts the TIA inputs and the quad collectors with it (1.84 V at ff, 1.89 V, -20 C). Shortening the switch's delay (1 pF to 0.2 and 0.4 pF) made the upper HBTs worse, 1.53 to 1.68 V at fast, because vref then falls under the input common mode while the error pair's collector is still at vcc; the delay stays.
