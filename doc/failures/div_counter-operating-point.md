# Counter bench operating point does not converge

The first counter bench at tt stopped before the transient with "timestep too small" in the operating point, after gmin and source stepping had failed. Every TSPC stage leaves a node floating while its clock is steady, so at DC the count register outputs sit at about 0.4 V on leakage alone and feed the whole next-state logic at mid-rail. A weak keeper (an inverter of 100 nm length fed from the buffered output) was added to each counter flip-flop, which gives every output a DC path, and the counter on its own now converges with its clock held low. Driven by the divide-by-2 with its clock held high the deck still fails, because the divide-by-2 then floats its own first-stage node, so the bench starts the transient with uic (every node at 0 V, a power-up state).
