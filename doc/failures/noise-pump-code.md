# Pump noise taken at one code

The jitter estimate took the pump's output noise (both sources on, as in the PFD's reset pulse) at code 64 alone and applied it at every code, divided by that code's Icp squared. The noise does not stay fixed as the code changes. The pump noise deck, run by hand on the tt characterisation's netlist, gives 3.03 pA/√Hz at code 8, 4.28 at code 12, 20.2 at code 64 and 77.9 at code 255 at 10 MHz (schematic). Most of it comes from the bias block's mirror and the pump's own mirrors, whose noise grows with the current they copy. At code 12, the worst code of the jitter row, the estimate held the pump's phase noise (20.2 / 4.28)² = 22 times too high.

## Fix

The pump noise deck runs the operating point and `.noise` at codes 8, 12, 16, 24, 32, 48, 64, 96, 128, 192 and 255 in one ngspice run, with the balance amplifier's output held at its idle value for each code. The model keeps the white and flicker densities of each code, interpolates between measured codes on log-log axes, and refuses a code outside them, in the estimate and in the event-driven model alike. Code 8 lies below the least bound pump code at N = 8.
