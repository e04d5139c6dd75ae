* test cell: one HBT and one NMOS under a two-level hierarchy
.subckt inner vcc gnd in out
xq out in tail gnd npn13G2 Nx=1
xm tail in gnd gnd sg13_lv_nmos w=1u l=0.5u
.ends inner

.subckt outer vcc gnd a b
xi vcc gnd a b inner
.ends outer
