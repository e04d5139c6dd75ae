# Long rppd resistors as series banks

The 100 to 200 kohm resistors of the core (ib drain, standby hold, replica, switch gate filter) are strings of 0.5 um rppd segments joined by Metal1 at alternate ends, which LVS merges back into one resistor of the summed length. At a pitch of 1.3 um the salicide blocks of neighbouring segments were 0.4 um apart and failed Sal.b (0.42 um). We now place the segments 0.8 um apart, so that their salicide, implant and EXTBlock shapes overlap into one block and the poly gap is still 0.3 um. The link pattern fixes where the two ends come out: with an odd count one end is at the top and one at the bottom, and the two-segment replica resistor needs its single link at the bottom so that both ends come out at the top. The first draw linked it at the top, which shorted the replica emitter to the switch drain and left the bottom ends open, and LVS reported one extra rppd. Two banks of different segment lengths must not sit at that pitch side by side, because the longer segment's salicide block then comes within 0.2 um of the shorter one's contacts (Sal.d, Sal.e), so the X hold string stands 0.6 um further off the vbias hold string.
