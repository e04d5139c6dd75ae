# TIA stability testbench bias

The tia testbench was meant to bias the mixer and the TIA from ptat_bias, as in the receiver. With ptat_bias in the deck, the operating point at 85 C either settles in the cell's zero-current state (every ib pin near 0 V and the TIA's sources off) or fails to converge with NaN in the error amplifier nodes, even with a nodeset on the PTAT core. The ac analyses then run around a dead circuit, so the phase margins mean nothing. For now each ib pin is fed from vcc through a kit resistor of about 22 kohm. That current is not PTAT and in fact rises slightly in the cold, so the -20 and 85 C runs show the loops at the right devices and temperatures but not at the right bias currents. A plain operating point with ideal PTAT currents (scratch run, tt) puts the inputs at 1.21, 1.24 and 1.28 V at -20, 27 and 85 C. The bench should go back to ptat_bias once its start-up holds in a DC operating point, for example with a start-up that conducts at zero core current instead of relying on the transient.
