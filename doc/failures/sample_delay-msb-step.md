# Sample delay step short at the MSB carry

With one-fin inverters making the complement of each code bit, the step from code 15 to 16 was 2.2 ps at ff, 125 C and 0.665 V, against an average of 3.7 ps, and 2.3 ps at ff against 3.1 ps. Each complement line holds the gates of its bit's switches, so the sixteen cells of bit 4 hang on one weak inverter while bits 0 to 3 share four. The falling loaded node kicks the gate line of bit 4 through the switch gate capacitance more than the others, which hides part of the switch gate load. The complement inverters are now sized at one fin a cell (1 to 16 fins), and the 15 to 16 step at ff, 125 C and 0.665 V became 3.8 ps.
