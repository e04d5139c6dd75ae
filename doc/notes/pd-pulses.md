# Short standby pulses

The controller of a duty-cycled node can toggle pd at any spacing. The pulse testbench starts from the DC standby state, enables the receiver, and then raises pd for 50 ns, 200 ns and 1 us, each pulse 2 us after the last edge. Every pulse ends before the staged standby entry has finished.

Two devices are overstressed at every corner. The TIA error pair xq6 sees 1.62 V from collector to emitter at tt and 1.73 V at ff with best-case passives, 1.89 V and -20 C. The mixer's bleed PMOS sees 1.75 to 1.79 V from drain to source. In both blocks the sinks restart before the sources when pd falls in the middle of a standby entry. The error tail pulls error_n down while the TIA's source gate is still at vcc, and the transconductor pulls X down while the bleed mirror is still off.

What would mend it is an enable order inside each block that starts the sources before the sinks, or a clamp on error_n and X that stays clear of their enabled range. A clamp from the hold or from mid was looked at and not built. X runs at 0.52 V at slow and the error nodes at 0.4 to 0.5 V, so any clamp above them lies within 0.1 V of their enabled level at one corner or another.

hbt_vce_pulses and mos_voltage_pulses stand on signoff/pending until this is done. Figures are from `signoff sim crossings/crossings.toml pulses --corner C` on the schematic with the extracted mixer core.
