# Characterisation's PFD deck at ff with R and C at 1.2

The model bench at ff with R and C at 1.2 (`signoff sim signoff/pll.toml model --corner ff --at res_scale=1.2 --at cap_scale=1.2`, run model-ff-rc12, schematic) stopped in `benches/characterise/pfd_reset.sp`. The transient's initial point failed with "timestep too small, trouble with node ref_a", the first inverter of the bench's reference squarer. The PFD block deck `benches/pfd.sp` runs at the same crossing (31.0 ps).

A node shunt of 10 GOhm in place of 1 TOhm, which mended the pump deck, did not help here (by hand, build/pfdtry). The cause was not found. Without this run the bound table holds no characterised ff crossing, and the ff corner's crossings are derived from the ff run.
