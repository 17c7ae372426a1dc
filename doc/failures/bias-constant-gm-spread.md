# Bias constant-gm spread

A beta multiplier was tried first and checked with a loop-break sweep at tt (current forced into the diode side, ratio of the two branch currents read out). Without a shunt resistor (nmos_lvt with 4 and 32 fins, 6k source resistor) the loop gain fell to 1 at about 13 uA at -40 C, 17 uA at 25 C and above 20 uA at 125 C. The devices sit in moderate inversion at these currents, so the current rises with temperature and goes with roughly 1/R squared, and the ss cold and ff hot crossings cannot stay within 30 %. Adding a shunt resistor across the diode to cancel the drift (2 and 16 fins, 8k, 80k) left the peak loop gain below 1 at -40 and 25 C, so that core had no operating point. The core was changed to a Vgs-over-R reference with a long sense device, which runs near its flat Vgs point, so the spread is set mainly by the resistor (-17 % to +24 %).
