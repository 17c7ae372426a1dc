# The model's oscillator gain against the loop deck's

## What was seen

At the code that the loop bench takes from the bound table (the weakest set of the corner's class: zeta 0, icp16 80, gain 152 at tt and ss, gain 105 at ff), the model bench's characterisation gives an oscillator gain at 4 GHz well above what the transistor loop deck measures with the same codes:

| Corner | Model, `kvco_at_lock` on the model bench's parameters (GHz/V) | Loop deck, 20 mV nudge of vctrl (GHz/V) | Ratio |
|---|---|---|---|
| tt, gain 152 | 3.37 | 2.00 | 1.68 |
| ss, gain 152 | 3.24 | 1.52 | 2.13 |
| ff, gain 105 | 2.40 | 1.84 | 1.30 |

Model figures from the parameters of the model bench runs /work/runs/model-tt, model-ss and model-ff; deck figures are the loop bench's `kvco_ghz_per_v` in runs /work/runs/loop-tt, loop-ss and loop-ff, whose pump-off passes give the same slope by secant (2.02, 1.54 and 1.85 GHz/V). All schematic.

## What was checked

The ring's tuning slope is not the cause. At tt the model bench's tuning table gives a log slope of 2.34 (frequency against ring current) at 4 GHz, and the loop bench's own tuning points at band 12, offsets 204, 220 and 236 give 2.34 too (1.6357 mA, 3.9691 GHz to 1.6459 mA, 4.0274 GHz). What is left is the transconductance table that the V-to-I's DC sweep gives (607 uA/V at gain 152 at tt), or the way the ring current of that sweep compares with the ring current of the oscillator runs. This was not traced further.

## What it means

The model's phase margin and bandwidth rows are evaluated at an oscillator gain 1.3 to 2.1 times the transistors', so the loop's bandwidth at the weakest bound code is likely lower than the model's 7.5 MHz at tt and 7.2 MHz at ss. The transistor loop still locks at every corner, and its 20 ps phase step halves within 7, 10 and 6 cycles at tt, ss and ff. This is open and listed in `signoff/pending` (`model_kvco_agreement`); the bound table must be generated again once the model's gain agrees with the deck.
