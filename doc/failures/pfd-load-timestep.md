# PFD bench aborts at ff with a timestep too small

The first PFD bench stopped with "Timestep too small" at ff for fb offsets of -20 ps and +20 ps, at a source breakpoint, and ngspice had warned of a singular matrix at the internal drain nodes of the load devices. The pump switch load was modelled as transistors with drain, source and bulk tied to one rail. That leaves the internal BSIM-CMG drain node without a resolved voltage, which is the likely cause. Each output is now loaded with a kit inverter (nmos_lvt and pmos_lvt, four fins each) that drives a node of its own, and the same offsets run to the end at every corner.
