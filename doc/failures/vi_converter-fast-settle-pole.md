# fast_settle pole at 3.4 MHz

With the V-to-I of the supply and noise changes, the characterisation gives the offset path's pole with fast_settle raised as 3.38 MHz at tt and 1.90 MHz at ss (model bench runs model-tt and model-ss, schematic), against about 20 MHz before. fast_settle is held for about 52 ns during an N step, so most of the offset change still arrives through a slow pole after it falls. Without phase noise the model's N step from 12 to 14 leaves 20.8 ps at 400 ns at tt (model-tt), and nstep_settle reads 42.5 ps with the noise, against 40 ps.

## Attempt 1

The settle switch (32-fin LVT NMOS across the 125 kOhm pole resistor) passes a node near vdd - Vsg, so it was suspected. A transmission gate of 32-fin SLVT devices with its own inverter was put in its place in a copy of the tt netlist and the characterisation's `vi_step` deck was rerun by hand with fast_settle high (build/settle). The 63 % time of the ring current's step was 47.2 ns in both, so the pole is 3.37 MHz with either switch, and the switch was left as it is.

The limit is elsewhere in the offset path with the pole shorted, most likely the offset amplifier's own loop around the resistor legs (Xhold_offset), or the band reference node that the copy drives. This is open.
