# Characterisation's PFD deck at ff with R and C at 1.2

The model bench at ff with R and C at 1.2 (`signoff sim signoff/pll.toml model --corner ff --at res_scale=1.2 --at cap_scale=1.2`, run model-ff-rc12, schematic) stopped in `benches/characterise/pfd_reset.sp`. The transient's initial point failed with "timestep too small, trouble with node ref_a", the first inverter of the bench's reference squarer. The PFD block deck `benches/pfd.sp` runs at the same crossing (31.0 ps).

A node shunt of 10 GOhm in place of 1 TOhm, which mended the pump deck, did not help here (by hand, build/pfdtry). The cause was not found. Without this run the bound table holds no characterised ff crossing, and the ff corner's crossings are derived from the ff run.

The reset pulse now comes from `benches/characterise/pfd_edges.sp`, which drives the reference buffer with 20 ps clock edges. Run by hand at ff with R and C at 1.2 (the characterisation's PFD, feedback, pump noise and V-to-I step runs, crossing run ff_rc12, schematic), its first operating point fails the same way at reference_a, and the deck's retry with gmin stepping (noopiter) converges and gives 32.4 ps. The same runs at ss and -40 C, at ff, 0.665 V and 125 C, and at ss with R and C at 0.8 pass at the first attempt.
