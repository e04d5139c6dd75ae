* lumped coil, series R for Q at 17.2 GHz
.subckt coil a b l=0.5n q=15 f0=17.2g
L1 a mid {l}
R1 mid b {6.2832*f0*l/q}
.ends coil
