# Passive crossings counted twice at ss and ff

The bound generator and the model's crossing cases took the passive spread relative to the characterised corner. The ss and ff corners already run with res_scale and cap_scale at 1.2 and 0.8, so at ss the crossings put R and C at 0.96 to 1.44 of nominal instead of 0.8 to 1.2, and the generator narrowed every bound set to serve a loop filter that the corners never hold.

The crossing now sets R and C against nominal (`at_passives`, which scales by the crossing over the corner's own res_scale and cap_scale), in the generator and in the crossing cases alike. With the tt and ss parameters of the integrator's model bench runs, zeta 1 in class 3 widened from icp16 19 to 24 and gain 173 to 247 to icp16 18 to 26 and gain 152 to 248, and `build/bin/pll_model` at tt still gives 46.8 deg and 6.16 to 11.63 MHz over the reachable codes, with 45.0 deg and 5.00 to 12.00 MHz as the worst of the four crossings.

## Derived crossings against a characterised one

The derivation also assumes that every bias current follows 1/R. The model bench at ss with R and C at 0.8 (build/model-part/model-ss-rc08, schematic, with the circuits in the tree at 19:45) found band 10 at 4 GHz, where the crossing derived from the earlier ss run puts band 3. Judged against the committed table, that run gave 41.7 deg and 5.12 to 12.24 MHz over the reachable codes (zeta 0 in class 2 held 41.7 deg and reached 12.24 MHz), so phase_margin and bandwidth_high fail at that crossing.

### Attempt 1

The table from tt and ss with derived crossings: phase_margin 41.7 deg and bandwidth_high 12.24 MHz at ss with R and C at 0.8. `pll_bounds` now takes characterised crossings (`BOUND_EXTRA`) and can take every file as it stands (`--as-given`). A table that also holds the ss R and C 0.8 run stays non-empty in every set (zeta 0 in class 2: icp16 23 to 30, gain 171 to 255), but it mixes circuit versions, so it was not committed. The table needs the model bench at every corner and crossing on one set of circuits.
