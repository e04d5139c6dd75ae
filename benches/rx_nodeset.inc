* starting guess for the receiver's operating point, rounded from the tt solution
* Without it ngspice can fall into NaN in the TIA's common-mode loop or the PTAT core's
* zero-current state at some corners. The solver releases these nodes once it converges.
.nodeset v(xdut.xbias.pg)=1.06 v(xdut.xbias.ca)=0.74 v(xdut.xbias.vb)=0.77 v(xdut.xbias.ed)=0.47
+ v(xdut.xbias.pk)=0.07 v(xdut.xbias.na)=0.92 v(xdut.xbias.nb)=0.94 v(xdut.xbias.eb)=0.06
+ v(xdut.ib_mix)=0.89 v(xdut.ib_lna)=0.88 v(xdut.ib_lo)=0.91 v(xdut.ib_tia)=0.69
+ v(xdut.xtia.xamp.mirror)=1.23 v(xdut.xtia.xamp.gate)=1.22 v(xdut.xtia.xamp.error_p)=0.49
+ v(xdut.xtia.xamp.error_n)=0.49 v(xdut.xtia.xamp.load)=1.19 v(xdut.xtia.xamp.vref)=1.25
+ v(xdut.xtia.xamp.tail)=0.44 v(xdut.xtia.xamp.bias)=0.52 v(xdut.quad_p)=1.25
+ v(xdut.quad_n)=1.25 v(if_p)=1.01 v(if_n)=1.01 v(xdut.xcore.vbias)=1.40
+ v(xdut.xcore.xmix.x)=0.62 v(xdut.xcore.xmix.pgate)=1.09
