# Gate bench held clk high while the duty corrector settled

With the duty corrector in the tile path, a 60 ns trial of the gate bench's deck at tt (nine gates held closed, run gate-dev-duty) showed the corrector's integrator (vc) starting at vdd. The operating point is taken on a held clock, so the averages of out and its complement sit at opposite rails and drive the integrator to one end. With vc at vdd the skew stage's pull-up is starved, and clk stayed high until vc had slewed to its settled 0.421 V at about 40 ns. The clock in front of the corrector (output buffer) ran at 49.7 % duty all along.

In a tile the corrector settles long before lock, so the bench now starts it settled. A first run with every gate closed lets the corrector settle for 60 ns and must end with vc moving less than 2 mV in its last 5 ns. The phase run and the long run then start vc at that value through `.ic`, a bench aid like the filter's start.
