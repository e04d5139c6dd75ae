# Bias output cascodes

The plan put NMOS cascodes with their gates at vdig in the sourced bias lines. This fails in both states. Enabled at slow (vdig 1.08 V), the cascode source sits on the block's diode at about 0.92 V, so it has a VGS near 0.16 V and cannot carry the current. With the ss models at -20 C and 1.71 V the plan's line delivered 0.1 nA into a 0.92 V load, against 38.4 uA from the line that replaced it. In standby at the fast corner with the ib pin at 0.1 V, the cascode stays on and pulls the PMOS mirror drain down to 0.10 V, so the mirror PMOS sees 1.79 V from source to drain and 1.65 V from gate to drain.

We now use PMOS cascodes with their bulk tied to their own source. Their gate (pk) sits a threshold above ground when enabled and rises to vdig in standby, where it holds the node between mirror and cascode near 1.4 V so that both devices see less than 1.5 V. The same scheme protects the two core branches. pk and the clamp signal rise slowly on entering standby, because the mirror gate has to reach vcc before the cascodes close and the core is clamped. With pk fast, the mirror PMOS saw 1.65 V for a few nanoseconds at the fast corner.
