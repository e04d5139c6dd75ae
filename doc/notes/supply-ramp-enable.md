# Enable after a fast supply ramp

The rows hbt_vce_ramp and mos_voltage_ramp still miss at slow, and so do the sequence testbench's device rows, because the receiver is enabled while the ladder hold has not settled. The ladder carries leakage-level current, so after vcc rises it approaches three quarters of vcc from below only logarithmically in time. Two to four microseconds after a 2 us ramp it sits near vcc - 0.6 V instead of vcc - 0.45 V, and at -20 C it takes milliseconds to close the gap. An upper HBT then sees 0.6 V plus its VBE at the enable edge, and the quad and the LO followers reach 1.57 V at slow. After a long standby the same edge stays within 1.5 V at every CI corner, and a 200 us ramp stays under 1.37 V.

Three attempts, all in the power testbench at slow (ss, worst-case passives, 1.71 V, -20 C):

| Attempt | Change | Ramp VCE | Ramp MOS |
|---|---|---|---|
| 1 (first circuits) | holds from vdig, bias starts during the ramp | 1.66 V, LO followers | 1.68 V, bleed PMOS |
| 2 | holds from vdig switched off while vcc is down, npn mirrors in the TIA | 1.68 V, LO followers | 1.69 V, bleed PMOS |
| 3 | holds from the vcc ladder, power-on standby of about 1 us, replica switch delayed 30 ns, 1 pF on vbias | 1.57 V, quad and LO followers | 1.67 V, bleed PMOS |

Along the way we also tried a larger top diode in the ladder (faster settling but a higher standby hold, so the devices below it came too close to 1.5 V at 85 C), a longer power-on standby (the hold creeps too slowly for a few microseconds to matter in the cold), a 300 ohm resistor in the mixer sink cascode's collector (no change, because the peak comes before the current), no replica delay (worse ramp) and a slower bias core (worse everywhere). What would close it is a hold that settles quickly from below and still carries no standby current, or a soft start of the bias that lets the blocks' own bias generators lift their bases before the sinks pull the emitters down.

A later change made the ramp worse at tt. The TIA's input holds now return to vref rather than to the hold, to keep the common-mode loop alive at ff and 85 C (see the note on the TIA common-mode loop through the hold). After a 2 us ramp the inputs then charge through 160 kohm and vref's own 100 kohm, so at the end of the ramp at tt they sit at 0.58 V while the hold is at 1.08 V, and the TIA error pair xq5 and xq6 sees 1.53 V from collector to emitter, against 1.42 V before. Input holds of 40 and 80 kohm did not help (1.54 V), because vref itself lags the hold. At slow the ramp figure stays at 1.58 V on the quad and the LO followers. Both rows stay pending; a dead common-mode loop at a CI corner was the worse fault.
