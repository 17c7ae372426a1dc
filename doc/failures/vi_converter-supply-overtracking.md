# Ring frequency following supply ripple

## What was seen

The V-to-I bench's ripple run (10 mV amplitude at 10 MHz on vdd, band 8, offset 128, vctrl at vref) moved the ring by 0.69 % at tt, 0.64 % at ss and 0.66 % at ff, against the plan's 0.1 %. The frequency rose with vdd, nearly in phase with the ripple. Scratch runs at vdd 10 mV either side of 0.70 V gave the same slope at DC (+0.8 % for 10 mV), so the cause was not a pole below 10 MHz.

## Cause

The band current was half of vdd over a resistor, so it followed vdd at exactly 1, and the mirrors on the way to the ring (40 nm devices whose drain voltages move with vdd) raised that to 1.23 for the NMOS starving copy and 1.28 for the PMOS one (AC analysis of the converter with probe copies of the starving devices, tt). The ring needs much less. Three scratch versions of the converter whose NMOS probe followed vdd at 1.17, 0.69 and 0.53 at 10 MHz gave ripple runs of +0.69 %, +0.03 % and -0.19 % at tt, a straight line through zero at about 0.67. The starving devices' own output conductance takes back part of the ring's 1/vdd delay, so the ring at fixed gate drive does not need full tracking. No PMOS gate in the chain was held against vss: every pole of the path is above 10 MHz except the offset pole, and its capacitor goes to vdd.

## Fix

The tracking share is now sized to the ring. The fixed current is a filtered copy of the bias block's Vgs/R current, which does not follow vdd at any frequency, and a resistor from vdd into the band reference diode (Rtrack, about a fifth of that diode's current) supplies the rising share. A resistor into a diode follows vdd at vdd/(vdd - Vgs), about 1.7, so a small share is enough, and its thermal noise is low. The probe copies now follow vdd at 0.68 (NMOS) and 0.77 (PMOS) at 10 MHz at tt. Rtrack was set with the ripple run at tt and ff and left at 21.6 kOhm.

## Runs

Ripple runs of benches/oscillator.sp (schematic, band 8, offset 128, gain 128, 101.5 ns, sine fit to the cycle frequencies after 1.5 ns), scratch folder build/vi/osc, on the converter before its last filter change (which leaves the 10 MHz path alone):

| Case | Before | After |
|---|---|---|
| tt | 0.69 % | 0.014 % (Rtrack 21.6 kOhm) |
| ss | 0.64 % | 0.030 % (Rtrack 24 kOhm) |
| ff | 0.66 % | 0.054 % (Rtrack 21.6 kOhm) |

With Rtrack at 24 kOhm, tt gave 0.017 % and ff 0.097 %, so the resistor went to 21.6 kOhm. The V-to-I bench at tt on the final netlist gives 0.0148 % (supply_move_pct).

## The bench's figure and the characterisation's

The V-to-I bench reads 0.043 % at tt on the present converter, and the model's characterisation read 0.16 % at tt in its own run. Apart from any difference between the netlists of those runs, the two decks hold the control voltage differently. The bench's oscillator deck places its control source between vctrl and vref, so vref's ripple reaches both sides of the pair alike and the figure is the converter's and ring's own response through vdd. The characterisation holds vctrl against ground, as the loop filter does, but builds vref from its own copy of the divider with 2 pF, where the bias block now has 8 pF. Its vref then carries about 0.8 mV of the 10 mV sine at 10 MHz against about 0.2 mV in the bias block (poles at 1.6 MHz and 400 kHz), and at gain 128 (about 2.8 GHz/V) 0.8 mV is about 0.08 % of the ring frequency, which with the direct path accounts for the larger figure. Neither deck is the loop. With vctrl held against ground and the bias block's own vref, the pair adds about 0.02 % to the bench's 0.043 %, so about 0.06 % or less is expected for the present netlist at tt (an estimate from the two runs and the divider's pole, not simulated). The characterisation's vref capacitor should follow the bias block's.

## What is open

The mirror changes for the ring current spread moved the bench's figure to 0.043 % at tt (before the RVT leg switches), 0.048 % at ss and 0.156 % at ff (build/vi3/vi_tt5, vi_ss2 and vi_ff, schematic). At ff the plan's 0.1 % is missed again. Rtrack was not tuned again after the change.

