# Ring drift over temperature at fixed codes

## What was seen

The V-to-I bench (band 8, offset 128, gain 128, vctrl at vref) moved the ring by 9.8 % from -40 to 125 C at tt, 11.3 % at ss and 8.5 % at ff, against the plan's 3 %. The frequency rises with temperature.

## Cause

The band current was half of vdd over kit resistors, which carry no temperature coefficient here, so it was flat over temperature, and the ring at a fixed starving current runs faster when hot.

## Attempts

Attempt 1: the fixed current, about four fifths of the band reference, is now a copy of the bias block's Vgs/R current, which falls by about 5.6 % from -40 to 125 C (bias block on diode loads, tt). The ring then drifts 6.1 % at tt (2.853, 2.903 and 3.027 GHz at -40, 25 and 125 C; V-to-I bench, schematic, final netlist). The row is still missed. The supply tracking resistor's share rises when hot, because the band reference diode's Vgs falls, and takes back part of the gain.

## What is open

A current that falls by about 6 % more over the range would be needed, for example a larger share from a Vgs/R source with a longer sense device, or a resistor with a positive coefficient, which the kit does not model. The loop's offset re-centring covers the drift meanwhile, as the plan intends.
