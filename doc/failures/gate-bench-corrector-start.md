# Gate bench held clk high while the duty corrector settled

With the duty corrector in the tile path, a 60 ns trial of the gate bench's deck at tt (nine gates held closed, run gate-dev-duty) showed the corrector's integrator (vc) starting at vdd. The operating point is taken on a held clock, so the averages of out and its complement sit at opposite rails and drive the integrator to one end. With vc at vdd the skew stage's pull-up is starved, and clk stayed high until vc had slewed to its settled 0.421 V at about 40 ns. The clock in front of the corrector (output buffer) ran at 49.7 % duty all along.

In a tile the corrector settles long before lock, so the bench now starts it settled. A first run with every gate closed let the corrector settle from its operating point for 60 ns, and had to end with vc moving less than 2 mV in its last 5 ns. The phase run and the long run then start vc at that value through `.ic`, a bench aid like the filter's start.

At ss that first run found no operating point at any of its three node shunts (trouble reported at the icp code nodes, run gate-ss as first made). With vc free, the corrector's loop holds its integrator at a rail through the whole operating point. The first run now also starts vc through `.ic`, at 0.57 of vdd (near the 0.39 to 0.42 V it settled to at tt), and lasts 40 ns.
