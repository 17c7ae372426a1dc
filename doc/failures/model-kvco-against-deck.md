# The model's oscillator gain against the loop deck's

## What was seen

At the code that the loop bench takes from the bound table (the weakest set of the corner's class: zeta 0, icp16 80, gain 152 at tt and ss, gain 105 at ff), the model bench's characterisation gives an oscillator gain at 4 GHz well above what the transistor loop deck measures with the same codes:

| Corner | Model, `kvco_at_lock` on the model bench's parameters (GHz/V) | Loop deck, 20 mV nudge of vctrl (GHz/V) | Ratio |
|---|---|---|---|
| tt, gain 152 | 3.37 | 2.00 | 1.68 |
| ss, gain 152 | 3.24 | 1.52 | 2.13 |
| ff, gain 105 | 2.40 | 1.84 | 1.30 |

Model figures from the parameters of the model bench runs model-tt, model-ss and model-ff; deck figures are the loop bench's `kvco_ghz_per_v` in runs loop-tt, loop-ss and loop-ff, whose pump-off passes give the same slope by secant (2.02, 1.54 and 1.85 GHz/V). All schematic.

## What was checked

The ring's tuning slope is not the cause. At tt the model bench's tuning table gives a log slope of 2.34 (frequency against ring current) at 4 GHz, and the loop bench's own tuning points at band 12, offsets 204, 220 and 236 give 2.34 too (1.6357 mA, 3.9691 GHz to 1.6459 mA, 4.0274 GHz). What is left is the transconductance table that the V-to-I's DC sweep gives (607 uA/V at gain 152 at tt). The sweep (characterisation deck `vi_dc`, rows 53 to 70 of run model-tt) measures it as the ring's balanced supply current at the middle band, band 8 (1.38 mA), while the loop runs at band 12 (1.64 mA). Both the tuning table and the transconductance are in units of that balanced current, which is a copy of the V-to-I's output current through the ring's starving devices. If that copy compresses at the higher current (which would also explain why the frequency rises as the 2.34th power of the balanced current near 4 GHz but as about the 1.4th near 1.3 GHz), a volt of vctrl moves the balanced current less at band 12 than at band 8, and the product of a band-8 transconductance and a band-12 tuning slope overstates the gain. A run confirms it: the same `vi_dc` deck at band 12, offset 220 (run kv-b12, tt, schematic, the characterisation's settings with the middle codes changed) gives 307 uA/V at gain 128 and 369 uA/V at gain 160, against 529.5 uA/V at gain 128 at band 8, so about 354 uA/V at gain 152. With the tuning slope of 5.7e12 Hz/A that is 2.02 GHz/V, the deck's figure. The fix is to take the transconductance at the band of each N's frequency (or to scale it by the copy's slope there) in the characterisation and the model, then to generate the bound table again; this is not done.

## What it means

The model's phase margin and bandwidth rows are evaluated at an oscillator gain 1.3 to 2.1 times the transistors', so the loop's bandwidth at the weakest bound code is likely lower than the model's 7.5 MHz at tt and 7.2 MHz at ss. The transistor loop still locks at every corner, and its 20 ps phase step halves within 7, 10 and 6 cycles at tt, ss and ff. This is open and listed in `signoff/pending` (`model_kvco_agreement`); the bound table must be generated again once the model's gain agrees with the deck.
