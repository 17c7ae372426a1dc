# Sample delay clock glitch on a code change

The sample delay deck that steps the code inside one transient first changed the code 1 ns before each reference edge, while the reference and the loaded lines were low. At ff with the passives at 1.2, the step from code 15 to 16 switched the sixteen bit-4 loads, which the idle holds keep at vdd, onto a line at 0 V. The shared charge lifted the line past the restoring inverter's threshold and gave the sampler clock an extra rising edge, so every later code was timed against the wrong edge (range_ps = -3829). The other corners happened to stay under the threshold.

The line is not changed. The logic is clocked by the rising reference edge, so its dly outputs change in the high half of the reference, while the loaded lines are at vdd like the idle loads, and no charge is shared. The deck now changes the code 0.5 ns after each reference edge, as the logic does. The logic must not change dly in the low half of the reference.
