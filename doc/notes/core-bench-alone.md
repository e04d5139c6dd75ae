# Core testbench on the drawn core alone

The first core testbench held the whole receiver and measured the LO amplitude at the quad bases. In the core's own configuration, which is of kind analog, every block that a row's testbench holds must be drawn, so signoff refused the row with "standby_hold, ptat_bias, lna, lo_buffer, tia and 1 more has no layout yet; met on the schematic". The testbench now holds mixer_core alone, and kit resistors stand in for its neighbours.

| Port | Testbench |
|---|---|
| ib | rppd of about 17 kohm from vcc |
| hold | rppd divider from vcc, about three quarters of it |
| vdig | rppd of about 1 kohm from the vdig supply, for the receiver's switch |
| if_p, if_n | rppd of about 3 kohm from vcc each, for the TIA input bias |
| rf | rppd of about 50 ohm to ground |
| lo_p, lo_n | antiphase sources through 10 ohm each, for the LO buffer's followers |
| emit | ground, through the current sense |

The degeneration coil is not drawn, so it is left out. It is a short at DC, and the balanced LO puts no fundamental on X, which keeps the quad bases blind to it.

The row is measured by .ac at 8.6 GHz. Each phase should lag the one before it by 90 degrees, and phase_error_deg is the largest deviation of the four steps, so a swapped pair reads 180. Before that, the deck checks that the transconductor carries between half and twice its 1.2 mA, and it quits without a figure otherwise. We tried it with the ib resistor tied to ground (2e-17 A) and with it cut to 12 um (3.6 mA), and neither run printed a figure.

## Results on the extracted core

| Corner | phase_error_deg | amplitude_imbalance_db | Into ib | Transconductor | Quad collectors |
|---|---|---|---|---|---|
| tt | 0.78 | 0.096 | 53 uA | 1.28 mA | 1.27 V |
| slow | 0.42 | 0.077 | 42 uA | 0.96 mA | 1.31 V |
| fast | 0.055 | 0.116 | 67 uA | 1.69 mA | 1.21 V |

The schematic gives 0.82 degrees and 0.0003 dB at tt. The drawn core's imbalance is the outer pair (lo0, lo180) against the inner pair (lo90, lo270), whose wiring differs, and they are 1% apart. A short transient at tt with 0.4 V peak on each LO pin gave the same 0.78 degrees and 0.10 dB from the fundamentals at the bases (0.178 to 0.180 V peak), so the small-signal run is a fair stand-in. It takes about 1.2 s of CPU at tt against 24 s for the transient.

The kit HBT's temperature limiting reports NaN once while the operating point is found, as in the receiver. The gmin stepping that follows converges at all three corners.
