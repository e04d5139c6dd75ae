# NMOS cascodes hold vcc from drain to bulk

The plan put NMOS cascodes with their gates at vdig under every PMOS diode. In standby the PMOS diode carries no current and its node rises to vcc, so the NMOS drain sits at up to 1.89 V over a bulk at ground, above the 1.65 V that we allow between any two terminals of an sg13_lv device. The power testbench showed 1.57 and 1.73 V on the LO buffer's two cascodes and 1.70 V on the LNA's.

Every such cascode is now an npn13G2 whose base sits on an active bias node that falls to vdig in standby: vbias in the mixer, vlob in the LO buffer and b2 in the LNA. In standby the HBT then sees vcc less vdig plus one leakage VBE, about 0.9 V. Enabled, its base is one VBE or more above the sink's collector, so the sink keeps 0.4 V or more where an HBT cascode with its base at vdig would saturate it at the slow corner. These nodes now fall to the ladder hold at three quarters of vcc rather than to vdig (see the note on the ladder).
