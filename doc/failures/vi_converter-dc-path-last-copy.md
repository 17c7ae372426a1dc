# DC path filter at the last copy

## What the plan asks

The architecture (Blocks, `vi_converter`) filters the DC current path (band reference, DAC and fixed copies) at its last copy near 40 kHz, shorted by fast_settle, because the mirrors of that path otherwise set the ring's noise. The committed converter filters only the fixed copy, before the band reference, so the band reference diode, the band sinks, the DAC diode and the DAC's copy into the output diode all reach the ring unfiltered.

## What stops the simple move

A 250 kOhm and 16 pF filter in the gate of the DAC's copy (`Nmp_sum_dac`), with its capacitor to vdd, was written into a copy of the netlist and not simulated. Reading it against the supply budget showed why it cannot go in alone:

- The supply-tracking resistor `Rtrack` feeds the band reference. Its share of the current rises with vdd and cancels the ring's own slowing as vdd rises (a starved ring at a fixed current runs about as 1/vdd, so about 1.4 % for 10 mV). Behind a 40 kHz filter that share no longer tracks at 10 MHz, and the V-to-I bench's supply row (0.1 % for 10 mV at 10 MHz) would read about 1 %.
- Moving `Rtrack` after the filter, into the output diode, keeps it tracking at every frequency, but its current is then fixed while the band current spans about 4.2 to 1. Its share would be about 22 % of the ring current at band 0 and 5 % at band 15, so the tracking would overshoot at the low bands and fall short at the high bands, and the top band would lose about 15 % of its current (range_high).
- A capacitive divider at the filtered gate (part to vdd, part to vss) tracks in proportion to the copy's gm/I, which moves by about 1.6 to 1 from band 0 to band 15 with its 135 Ohm degeneration, so the tracking error stays above 0.1 % at one end.

## What it needs

A tracking current that scales with the band current after the filter: for example a second, small copy of the DAC current whose gate is not filtered and whose share is set by a resistor to vdd, or a band-weighted tracking resistor switched with the band cells. This is open. The note on the jitter row (Attempt 4) gives what the filter alone would gain on noise: a copy of the tt netlist with it (not committed, no supply run) lowered the estimate at one code from 8.52 to 7.26 ps.
