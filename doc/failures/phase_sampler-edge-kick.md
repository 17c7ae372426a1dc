# Phase sampler TSPC output stuck low

The first TSPC version of the sampler read state 000 at every clock position at tt, ss and ff (benches/phase_sampler.sp). In the output stage the clkb device sat next to the supply and the y device next to q, so the node between them followed q low while clkb was high. At the clock edge that node rose by about 0.6 V and kicked y up through the gate of the y device. At that moment y was floating, because the discharge device had just turned off and the y keeper is gated by the old q. The kick turned the output stage toward the old state and latched it.

The y device was moved to the supply side, so the node between the pair stays at vdd while clkb is high. A keeper that held a high y from q was removed for the same reason, since it is on with the old state at the edge. A high y is now held by pinning x low from y.
