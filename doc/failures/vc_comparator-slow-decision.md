# Comparator decision too slow for the read time at ss

With the 10 and 16.72 fF base loads on the integrating nodes and the first two-fin input pair, the latch at ss (0.665 V, 125 C) resolved 1.1 to 1.3 ns after the clock edge. The development trip deck read vc_high 1.05 ns after the edge, so it saw the set-reset latch's previous state and reported a trip of -104.6 mV at code 31, where about -70 mV was right.

The pair now has four fins and the tail eight. In the comparator deck, an input 2 mV from the trip point after an opposite 20 mV decision reaches vc_high 422 to 432 ps after the clock edge at tt, 643 to 656 ps at ss, and 754 ps at ss and -40 C, the slowest case. The comparator bench reads each decision 1 ns after the clock edge, and a run whose latch nodes (op and on) have not resolved, or disagree with vc_high, fails instead of passing for the old state.
