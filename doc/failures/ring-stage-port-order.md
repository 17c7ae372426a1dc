# Ring held still by swapped stage ports

The first ring transient at tt (ideal bias current into the starving diodes) showed all three phases parked at about 0.39 V with no oscillation at any bias current. The stage instances passed vbn and vbp where the subcircuit expects in and out, so every stage was biased from a phase and drove nothing. The instances were corrected to `in out vbn vbp` order, after which the ring started from the held phase at every bias from 0.3 mA up.
