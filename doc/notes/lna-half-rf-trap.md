# LNA rejection at half the RF

The rejection budget counts on 20 dB from the loaded LNA tank at 8.61 GHz. The mixer input (a 54 fF high-pass into 500 ohm and the transconductor) loads rf_out with roughly 370 ohm at 17.2 GHz, so the tank Q falls to about 2 even before the gain-setting resistor is added. In simulation with the real mixer core at tt, the LNA gain at 8.61 GHz was only 6 dB below its gain at 17.21 GHz. We added a series trap from rf_out to ground (3.2 nH coil and 107 fF cap_cmim) that resonates at 8.6 GHz and looks like 2.4 nH at 17.2 GHz, where it is part of the tank. The LNA now gives 5.2 dB at 8.61 GHz against 21.1 dB at 17.21 GHz, which is 16 dB of rejection at tt. With best-case capacitors the notch moves up to about 9.1 GHz and the rejection at 8.61 GHz drops to about 12 dB, so the chain's rejection figure should be checked at the fast corner.
