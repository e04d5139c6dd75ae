# Operating point of the whole receiver

ngspice could not find the operating point of the whole receiver at the fast corner, nor at 85 C at tt: gmin and source stepping ended in NaN in the TIA's common-mode loop, and at other corners the PTAT core could land in its zero-current state. Each block converges alone. The chain and lna testbenches now carry a nodeset on the PTAT core, the bias lines, the TIA loop and the quad (benches/rx_nodeset.inc, rounded from the tt solution) together with gmin of 1e-10, a 10 Gohm shunt on every node and noopiter, which goes straight to gmin stepping. With the plain first iteration, three of eight mismatch samples at tt still ended in NaN, because the kit HBT's temperature limiting received NaN on that first iteration. With these settings the operating point converges at tt, slow and fast and in every sample tried. Every deck still checks that the bias is alive before it prints a figure. The power testbench never needs an operating point, because it starts from a supply ramp with every node at 0 V.

The tia testbench now takes its bias from ptat_bias as the receiver does, with no nodeset, and checks the operating point of each of its analyses (see the note on the TIA stability testbench on the PTAT bias). Note that after an operating point found by the supply ramp, ngspice-45 runs the next analysis with every source at 0 V and without a warning, which concerns any deck here that runs a second analysis after the ramp.
