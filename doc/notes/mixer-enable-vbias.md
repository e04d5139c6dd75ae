# Mixer bias at enable

With the hold from the ladder, the mixer's sink cascode (base on vbias, collector on the PMOS mirror diode) read 1.57 to 1.6 V at the end of a supply ramp and in the sequence testbench. vbias dipped by 0.13 V just as the core started, because the quad drew its base current from vbias's 0.5 pF before the PMOS mirror could feed the replica, and the replica switch opened a path to ground as soon as ib rose.

The replica switch now closes about 30 ns after ib through 100 kohm and 0.3 pF, and vbias carries 1 pF, which holds it through the quad's first nanoseconds. The sequence testbench at tt fell from 1.57 to 1.48 V.
