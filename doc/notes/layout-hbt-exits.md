# Wires out of the npn13G2 in the mixer core

The kit's npn13G2 cell has its emitter on a Metal2 plate between the collector and base bars, 0.24 um from each. A Via1 with its Metal2 pad on either bar breaks the Metal2 spacing to that plate (M2.b, and M2.e once the pad is longer than 1 um). Every collector and base in the core therefore leaves its bar on Metal1, crosses the transistor's ring and goes up to Metal3 outside it, while the emitter takes a Via2 straight off its plate. The rings carry a column of contacts on each side bar, which makes them the substrate ties that LU.b asks for next to every collector, and lets the quad dummies short all three terminals to the substrate so that LVS drops them.
