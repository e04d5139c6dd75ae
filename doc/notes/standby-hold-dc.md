# The hold in a DC standby

Every testbench used to enable the receiver a few microseconds after an enabled spell or a supply ramp. A sensor node sleeps for seconds, so the real starting point is the DC operating point with pd high. Started there, the four-diode ladder put the hold at 1.65 V (fast corner at -20 C) and 1.68 V (ff with worst-case passives, 1.89 V, -20 C) instead of three quarters of vcc, and the TIA tail then saw 1.59 V at the enable edge.

The cause is the ladder current. Four HBT diodes share 1.89 V at 0.47 V each, which is picoamperes in the cold. With the hold forced to three quarters of vcc in a scratch operating point, the rest of the receiver pushes 0.04 nA (slow) to 0.56 nA (fast at -20 C) into it, and 48 nA at the fast corner, so in the cold leakage sets the hold.

The ladder elements are now diode-connected PMOS (0.3 by 5 um), each in its own well so that all four see the same threshold. At a quarter of vcc they run near their zero temperature coefficient: a lone element carried 2.2 nA at slow and 76 to 81 nA at ff over -20 to 85 C at 0.15 um width. The ladder at 0.3 um draws 4 nA (ss, 1.71 V) to about 160 nA (ff, 1.89 V). With the final standby logic of commit 4934948, which also loads the hold with the vdig-loss sense, the DC hold is 0.738 to 0.771 of vcc at every CI corner and crossing at both vdig ends (a scratch operating point with pd high). The standby current at the fast corner rose from 0.40 to about 0.5 uA.

We first kept the HBT diodes beside 0.15 um PMOS. That held the hold as well, but the sequence testbench then stopped on 'timestep too small' in the ladder's top HBT at three corners, and without the HBTs the hot hold rose until the TIA tail saw 1.513 V at the fast corner. Twice the PMOS width gave back the hot margin (1.488 V) without the HBTs.

After enable the hold is set by the 100 kohm standby holds of the blocks and settles with a time constant of about 1.1 us at slow, the slowest node in the receiver. The power testbench takes its final values 8 us after pd falls.

All figures are from scratch runs and power testbench runs on the schematic with the extracted mixer core (`signoff sim crossings/crossings.toml power --corner C`), on the working tree that brings the PMOS ladder.
