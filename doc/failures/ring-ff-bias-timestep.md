# Sign-off ring bench stops at ff with nominal wire loads

At ff with wire_scale 1, the sign-off ring bench aborts one of its transients with "Timestep too small" and names the bias block's vbp node. The failing code moves from run to run of the design (band 2 offset 0 with the earlier converter, band 1 offset 255 with the wider range), and the runs at wire_scale 2 and at tt and ss complete. With the earlier converter the failure sat at the same node, so it was not caused by the range change.

A 50 fF capacitor on ibias_vi inside the converter moved the failure to band 1 offset 0 and was removed. The cause has not been found. The block testbench (benches/dev/run_deck.sh with the real bias block in place of the ideal current) runs every band edge at ff with wire_scale 1 to the end, so the failure appears to be numerical and tied to the sign-off runner's simulator settings. It must be cleared by the owner of the bias block or of the runner before ff at wire_scale 1 can be reported.
