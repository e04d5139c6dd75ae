# Crossing bias lines in the mixer core

The core has three long bias lines (vbias and ib on Metal3 along the edges, gnd on Metal2 along the bottom), and every tap that crosses another line must change layer. Two slips of this kind were caught by LVS in the first draw. The gnd return of the ib drain ran down on Metal3 across the Metal3 tap of the ib capacitor, and signoff reported it as "the ports gnd and ib are shorted (that net is the substrate's)", because gnd is the substrate net. The replica emitter came down on Metal3 across the same tap and merged the replica into ib. The gnd return now joins the Metal2 ground line, and the replica emitter crosses the ib tap on Metal4. A short to gnd in this core shows up under the substrate's name, so that message is the first thing to look for when a tap crosses a line.
