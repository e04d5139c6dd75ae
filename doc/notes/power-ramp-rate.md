# Supply ramp of 1 us overstresses the LO followers

With vcc and vdig ramping from 0 V in 1 us, the LO followers saw 1.65 V from collector to emitter at tt just as the bias came alive near the top of the ramp. Their base bias vlob rests on a 100 kohm hold to vdig with 1.35 pF on it, so it lagged vdig by about 0.4 V. The follower current sources turned on with ib while the bases were still low, which pulled the emitters to ground with the collectors near vcc. The bleed PMOS in the mixer saw 1.66 V for the same reason. With a 2 us ramp the hold keeps up, and the largest VCE during the ramp is 1.36 V at tt. The power testbench now ramps over 2 us, and a supply that ramps faster than that is outside what we have shown. Since the standby rework the holds come from a ladder on vcc and the bias waits for power-on standby, so the lag described here no longer exists in this form (see the notes on the ladder and on power-on standby).
