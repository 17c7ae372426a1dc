# Comparator decision runs stall at ff

At ff (0.735 V, -40 C) a single-decision transient with a 5 ps largest step stopped with "Timestep too small" at node clk, at times that moved with the input voltage. The development trip deck ran its bisection in an ngspice control loop, where a failed `meas` keeps its last value, so it reported a trip of +94.6 mV at code 16 where the comparator was balanced. Neither method=gear nor itl4=500 helped.

A 3 ps largest step ran every decision at ff without a stall. The comparator bench runs each decision as its own transient at 3 ps and reruns a stalled one at half the step, and a run that fails or ends early stops the bench.
