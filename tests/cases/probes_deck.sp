probes test deck
xdut vdd 0 sig outp outer
.control
* probes begin: hbt
stale line
* probes end
* probes begin: mos
* probes end
.endc
.end
