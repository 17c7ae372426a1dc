# Bias loop oscillation

The first Vgs-over-R core (no compensation capacitor) oscillated in the bias bench at tt, with the output current swinging between about 4 and 53 uA at a period near 0.4 ns. A DC operating point at the same corner looked correct, so the fault only showed in the transient. The loop has three poles of similar frequency at vgate, vsense and vbp and a loop gain of several hundred. The fix is 1 pF from vsense to vss, which makes vsense the dominant pole. Ripple in the last 200 ns of the bench is now below 0.2 % at every corner and crossing.
