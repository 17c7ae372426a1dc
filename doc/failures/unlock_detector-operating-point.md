# Unlock detector bench fails its operating point

The first unlock detector bench at tt stopped before the transient with "Transient op failed, timestep too small" and a singular matrix inside one PFD copy. With both clocks low at time zero the PFD reset loop and the dynamic flop nodes have no well-defined DC state, and five PFD copies with static detector flops were too much for gmin and source stepping. The bench now sets `.option rshunt=1e12`, which gives every node a weak DC path, and the operating point and transient complete at every corner. The operating point can still settle with the PFD reset loop near mid-rail, and the first clock edges clear it.
