# Mixer replica loads vdig in standby

The quad base bias (vbias) is held at vdig through 100 kohm in standby, but the replica stack (a diode over 23.5 kohm to ground) kept conducting from that hold, pulled vbias down to 0.78 V and drew 4.2 uA from vdig. With vbias low, the bleed mirror's leakage also lifted X towards vcc. The replica stack now returns to ground through an NMOS whose gate is the ib line, so it opens in standby, and a 200 kohm resistor drains the bias cell's standby leakage off ib so that the switch really opens at 85 C. X gets its own hold to vdig. The whole receiver's standby current at tt fell from 4.7 uA to 0.25 uA.

After pd rises the replica still pulls vbias down for a few tens of nanoseconds, because ib decays slowly on its filter capacitor. An emitter follower from vdig (xqclamp) stops vbias one VBE under vdig, which bounds the VCE of the sink cascode whose base is vbias. Since the standby rework vbias and the clamp rest on the ladder hold instead of vdig, and the replica switch closes 30 ns after ib (see the notes on the ladder and on the mixer bias at enable).
