# Oscillator transients at ff stall at ibias_vi with 2 ps steps

At ff (0.735 V, -40 C, R and C at 0.8) seven of the oscillator decks' transients stalled with 2 ps largest steps, each with "Timestep too small ... trouble with node ibias_vi" (steps of 2.5e-24 s, at times from 0.25 ns to 35 ns): the tuning runs at bands 0, 7, 11 and 15, the supply run at +10 mV, the offset step, and the 10 MHz ripple run. Each first retry with 1 ps steps ran through. In these decks ibias_vi is fed by a current source equal to the bias block's output at the corner, because the bias block itself stalled the same transients at its vbp node; the node then carries only the V-to-I's input diode and its 0.15 fF wire load.

The retries cost time: the ff characterisation had used about 11 CPU minutes when it reached the ripple runs, against about 7 at tt. Starting the oscillator decks at 1 ps at ff, or giving the V-to-I's bias input a load like the bias block's output, is still open.
