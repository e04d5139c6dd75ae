# Standby holds from a vcc ladder

Every stacked HBT in the receiver rests in standby on a hold level for its upper base, so that the supply splits across the stack. The first circuits took that level from vdig through 100 kohm resistors. This failed in two ways.

At the enable edge an upper device sees vcc - hold + VBE, because its base is still at the hold while the device below it starts to sink. With the hold at vdig that is vcc - vdig + VBE, and the corners never pair 1.89 V with a vdig of 1.08 V. The power testbench gave 1.61 V on the TIA error pair at ff, 1.89 V, -20 C, and with the TIA mended the LO followers, the LNA cascode and the mixer sink cascode showed 1.57 to 1.61 V at the same crossing.

With vcc at 0 V and vdig up, every hold resistor and every base tied to vdig forward-biased a junction into the unpowered vcc rail. vdig then drew 2.5 mA at tt.

We tried vdig switched off by a vcc sense first. That cured the supply order but not the enable edge. The stacks now rest on `hold`, the second node of a four-diode ladder from vcc in the standby_hold cell, which sits at three quarters of vcc (1.28 to 1.42 V) and draws about 40 nA at 1.89 V and 85 C. An upper device then sees a quarter of vcc plus its own VBE at the edge, whatever vdig is, and the device below it at most three quarters of vcc. vdig only supplies the bias cell's pd logic, through a switch that opens when vcc is sensed to be down, so the sequence testbench reads about 1 nA from vdig with vcc at 0 V.

The ladder has a weak side. It carries leakage-level current, so after a fast supply ramp it approaches three quarters of vcc only slowly from below, and sat near vcc - 0.6 V for microseconds. A capacitor from vcc to the hold now makes it a compensated divider; see the note on enabling after a fast supply ramp.

Two stack nodes stay off the ladder. X (the transconductor's collector) is held from the switched vdig, because three quarters of vcc plus the bleed's tail at pd came too close to the transconductor's 1.5 V. A diode from the hold to X was tried first and failed, because the bleed PMOS's leakage then lifted X to vcc with nothing to sink it. The bias cell's cascode xqcd has its base on the ladder.

The four diodes were later replaced by diode-connected PMOS; see the note on the hold in a DC standby.
