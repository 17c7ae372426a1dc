# Sample delay operating point fails on idle load cells

The first sample delay bench at tt (dly=0) stopped in the operating point with "timestep too small, trouble with node ref" after gmin and source stepping had failed, and every node came out as NaN. Each load capacitor sat behind an NMOS switch, so with its bit cleared the capacitor node had no DC path except the off switch. With all switches at two fins the deck happened to converge, which hid the cause for a while. Every load node now has a one-fin NMOS to vss gated by the complement of its bit, so an idle cell is held at ground and the operating point converges at every code.

Note that `nfin={param}` on a transistor inside a subcircuit, with the value passed from the instance line, gave the same NaN operating point, so every fin count in the line is written out as a number.
