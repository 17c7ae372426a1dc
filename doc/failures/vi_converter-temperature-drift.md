# Ring drift over temperature at fixed codes

## What was seen

The V-to-I bench (band 8, offset 128, gain 128, vctrl at vref) moved the ring by 9.8 % from -40 to 125 C at tt, 11.3 % at ss and 8.5 % at ff, against the plan's 3 %. The frequency rises with temperature.

## Cause

The band current was half of vdd over kit resistors, which carry no temperature coefficient here, so it was flat over temperature, and the ring at a fixed starving current runs faster when hot.

## Attempts

Attempt 1: the fixed current, about four fifths of the band reference, is now a copy of the bias block's Vgs/R current, which falls by about 5.6 % from -40 to 125 C (bias block on diode loads, tt). The ring then drifts 6.1 % at tt (2.853, 2.903 and 3.027 GHz at -40, 25 and 125 C; V-to-I bench, schematic, final netlist). The row is still missed. The supply tracking resistor's share rises when hot, because the band reference diode's Vgs falls, and takes back part of the gain.

Attempt 2: the mirror changes for the ring current spread (degenerated bias, fixed, tail and pair mirrors, 80 nm band reference and band devices, a degenerated DAC copy, see the note on ring current spread under device mismatch) also lowered the drift, to 3.33 % at tt (2.758, 2.781 and 2.850 GHz at -40, 25 and 125 C; V-to-I bench, build/vi3/vi_tt, schematic). With the RVT leg switches of the note on leg switch leakage, the bench reads 3.98 % at ss (2.405, 2.433 and 2.501 GHz, build/vi3/vi_ss2) and 2.55 % at ff (3.205, 3.218 and 3.287 GHz, build/vi3/vi_ff), both schematic. The tt figure is from before that change. The row is still missed at tt and ss. The probe current at band 8, offset 128 and vctrl = vref rose by 6.8 % from -40 to 125 C before and by 4.0 % after (operating points, build/vi3/cand). With the tracking resistor replaced by a fixed current of the same value it rose by 2.7 %, so the tracking share gives about 1.4 % and the mirrors and the fixed and offset shares the rest. The frequency moved by 0.83 to 0.90 times the current in both cases, about the ring's sensitivity to its current, so the drift now comes from the current, not from the ring at a fixed current. With the band devices at 120 nm the rise was 3.3 %, at the cost of current at the top band, which the range at ss and -40 C cannot spare.

## What is open

The frequency moves by about 0.85 times the probe current, so the current must rise by under about 2 % over the range to leave margin at ss and ff. A tracking share that does not rise when hot (its resistor returned to a node that does not fall with temperature) would take about 1.4 % off. The loop's offset re-centring covers the drift meanwhile, as the plan intends.
