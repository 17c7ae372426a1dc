# Gate bench held clk high while the duty corrector settled

With the duty corrector in the tile path, a 60 ns trial of the gate bench's deck at tt (nine gates held closed, run gate-dev-duty) showed the corrector's integrator (vc) starting at vdd. The operating point is taken on a held clock, so the averages of out and its complement sit at opposite rails and drive the integrator to one end. With vc at vdd the skew stage's pull-up is starved, and clk stayed high until vc had slewed to its settled 0.421 V at about 40 ns. The clock in front of the corrector (output buffer) ran at 49.7 % duty all along.

In a tile the corrector settles long before lock, so the bench starts it settled. A first run with every gate closed lets the corrector settle and must end with vc moving less than 2 mV in its last 5 ns. The later runs start vc at that value through `.ic`, a bench aid like the filter's start.

That was not enough. At tt with doubled wires (run gate-tt, folder tt_wire_scale_2.0) the corrector's averaging nodes still started at the rails in the later runs, and in the first 5 ns vc moved from 0.389 to 0.411 V, which took clk from 51.6 % to 55 % duty. The N step at 5.5 ns arrived before vc had come back, so the first low times at 3.5 GHz were 124 ps (43.5 % of the new period), against 140 ps once the corrector had settled. The bench now also starts the four averaging nodes at their means over the last 2 ns of the first run, and raises lock from 6 ns and steps N at 8.5 ns.

At ss the first run found no operating point at any of its three node shunts while vc was free (trouble reported at the icp code nodes). The first run now starts vc at 0.57 of vdd (near the 0.39 to 0.42 V it settles to at tt) and lasts 40 ns.
