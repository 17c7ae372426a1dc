# Offset path behind the DC path's filter

The offset pole was the 63 % time of the ring current after an offset step, which holds for one pole. The V-to-I is gaining a filter near 40 kHz, shorted by fast_settle, at the last copy of its DC current path, so the offset current will pass that filter as well as its own pole near 1 MHz, and a band change will pass the filter alone. One 63 % time cannot part the two, and a 2 us run would end long before a 40 kHz pole settles.

## Fix

The characterisation now steps the band (at offset 0) and the offset (64 to 192), each with fast_settle low and high, in runs of 30 us and 1.5 us, and takes the mean delay of each step. A band step gives the DC path's time constant, and the offset step the sum of both, so the offset pole comes from the difference. The model passes the offset through its pole and then the band and offset current through the DC path's pole.

A copy of the tt netlist with such a filter (200 kOhm, 20 pF, a 32-fin SLVT switch on fast_settle, at the gate of the DAC's last copy; run vi40k, schematic) gives 40.6 kHz for the DC path and 758 kHz for the offset, and the two poles in series follow the simulated offset step within 0.2 % of the step over 30 us. With fast_settle high they give 10.0 MHz and 3.83 MHz. The offset's fast response is steeper than two poles (32 % at 42 ns against the model's 45 %, and 98 % against 92 % at 124 ns), but its mean delay, which sets the phase that a step leaves on the loop, is kept. On the committed netlist, which has no such filter, the band step settles within the runs' resolution (the DC path's pole reads 5.3 MHz and 106 MHz, the resolution of each run), and the offset pole reads 0.81 MHz at tt (model bench run model-tt).
