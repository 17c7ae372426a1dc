# Gate bench held clk high while the duty corrector settled

With the duty corrector in the tile path, a 60 ns trial of the gate bench's deck at tt (nine gates held closed, run gate-dev-duty) showed the corrector's integrator (vc) starting at vdd. The operating point is taken on a held clock, so the averages of out and its complement sit at opposite rails and drive the integrator to one end. With vc at vdd the skew stage's pull-up is starved, and clk stayed high until vc had slewed to its settled 0.421 V at about 40 ns. The clock in front of the corrector (output buffer) ran at 49.7 % duty all along.

In a tile the corrector settles long before lock, so the bench starts it near its settled value. A first run with every gate closed let the corrector settle from its operating point for 60 ns, and the later runs started vc at its last value through `.ic`, a bench aid like the filter's start.

That was not enough. At tt with doubled wires (run gate-tt, folder tt_wire_scale_2.0) the corrector's averaging nodes still started at the rails, and in the first 5 ns vc moved from 0.389 to 0.411 V, which took clk from 51.6 % to 55 % duty. The N step at 5.5 ns arrived before vc had come back, so the first low times at 3.5 GHz were 124 ps (43.5 % of the new period), against 140 ps once the corrector had settled.

Starting the averaging nodes through `.ic` as well left ss without an operating point, and at ss the first run found none either while vc was free. The bench now has no separate corrector run. vc starts at 0.57 of vdd (the corrector settled at 0.389 to 0.421 V at tt and 0.387 V at ss), and the bench fails unless vc moved less than 2 mV over the 5 ns before the first lock. With lock from 11 ns the run at ss failed that check (run gate-ss-lock11): the averages starting at the rails pushed vc from 0.381 to 0.403 V by 9 ns, and it fell back by only 1 to 2 mV a ns, 4.4 mV in the 5 ns before lock. Lock now rises from 30 ns and N steps at 32.5 ns.
