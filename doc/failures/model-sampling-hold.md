# Phase margin taken with a zero-order hold

The linearised loop took the pump as a zero-order hold over one reference period, a lag of π fc / fref, while the event-driven model delivers the pump's charge in its pulse at each reference edge. For an ideal loop with b = 9 and its margin peak at 8 MHz the hold gives 47.4 deg and the charge at the edges 52.7 deg, and nothing said which of them the phase margin and bandwidth rows used or why.

## Fix

The rows now take the open-loop gain of the charge at the edges, the sum of G(s + j k 2π fref) over k, in closed form from the partial fractions of G. That is how the pump works: its current flows only for the phase error and the reset pulse, about 40 ps of each 4 ns period. The event-driven model's response to a 20 ps phase step in the b = 9 loop follows the discrete response of the charge at the edges within 0.04 % of the step over 60 cycles, and departs from that of the hold by up to 6.6 % (model test). On the parameters of the model bench runs model-tt, model-ss and model-ff (schematic) the least margin inside the committed bounds rises from 47.6, 45.0 and 45.0 deg to 54.0, 50.4 and 48.6 deg, and the highest bandwidth from 11.63, 10.33 and 11.89 MHz to 11.78, 10.41 and 12.08 MHz. The bound table was generated with the hold, so it must be generated again with the charge at the edges: at ff the highest bandwidth now misses the 12 MHz row, and at ss with R and C at 0.8 it reads 12.18 MHz.
