# LNA cascode base reference

The cascode base b2 comes from a diode stack (Q5 and R0) fed by a PMOS mirror, with the 100 kohm hold resistor from vdig on the same node. Two simple versions of this failed. Without a switch in the stack, the hold resistor drives the stack in standby and draws several uA from vdig (1.7 uA at the fast corner even with an NMOS switch gated by ib, because ib only falls to about 0.16 V). With an NMOS cascode at vdig under the PMOS diode, the diode node rises to vcc in standby and the NMOS sees 1.88 V from drain to bulk at 1.89 V. We now sink the PMOS diode through an HBT cascode (Q6) whose base is on b2, and open the stack with a PMOS switch whose gate is the PMOS diode node. In standby the diode node sits at vcc, the switch is off, and Q4 and Q6 see about 1.1 and 0.75 V. The switch cannot close before Q6 conducts, so the dead state that a b2-driven loop can have does not occur. Q6 runs in soft saturation (VCE of 0.09 to 0.26 V), and the switch sees 1.55 V from gate to drain in standby at the fast corner, which is the smallest margin in the cell. The hold resistor now runs to the ladder hold rather than to vdig.
