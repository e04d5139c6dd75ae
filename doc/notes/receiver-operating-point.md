# Operating point of the whole receiver

ngspice could not find the operating point of the whole receiver at the fast corner, nor at 85 C at tt: gmin and source stepping ended in NaN in the TIA's common-mode loop, and at other corners the PTAT core could land in its zero-current state. Each block converges alone. The chain and lna testbenches first carried a nodeset on the PTAT core, the bias lines, the TIA loop and the quad, rounded from the tt solution, together with gmin of 1e-10, a 10 Gohm shunt on every node and noopiter, which goes straight to gmin stepping. With the plain first iteration, three of eight mismatch samples at tt still ended in NaN, because the kit HBT's temperature limiting received NaN on that first iteration. With these settings the operating point converged at tt, slow and fast and in every sample tried on the first circuits.

After the standby rework, Newton from that partial guess failed at -20 C even with self-heating off, partly because the bias cell had a second state in the cold (see the note on the start-up latch). benches/rx_nodeset.inc is now written by tools/nodeset.py, which ramps the receiver up at tt and reads every net of our own cells, with the core's nets under their extracted names. That guess converges at tt at both temperatures but not everywhere at slow, so the chain and lna testbenches fall back to the 2 us supply ramp of ngspice's optran when Newton and the stepping fail. Every deck checks that the bias is alive before it prints a figure. The power testbench never needs an operating point, because it starts from a supply ramp with every node at 0 V.

The tia testbench now takes its bias from ptat_bias as the receiver does, with no nodeset, and checks the operating point of each of its analyses (see the note on the TIA stability testbench on the PTAT bias). Note that after an operating point found by the supply ramp, ngspice-45 runs the next analysis with every source at 0 V and without a warning, which concerns any deck here that runs a second analysis after the ramp. The chain and lna testbenches therefore reset the circuit before each analysis and check the bias of each one, as the tia testbench does. The chain testbench of the first circuits ran its image transient straight after the wanted one without a reset.
