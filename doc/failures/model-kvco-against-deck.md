# The model's oscillator gain against the loop deck's

## What was seen

At the code that the loop bench takes from the bound table (zeta 0, icp16 80, gain 152 at tt and ss, gain 105 at ff), the model bench's characterisation gave an oscillator gain at 4 GHz well above what the transistor loop deck measures with the same codes:

| Corner | Model, `kvco_at_lock` (GHz/V) | Loop deck, 20 mV nudge of vctrl (GHz/V) | Ratio |
|---|---|---|---|
| tt, gain 152 | 3.37 | 2.00 | 1.68 |
| ss, gain 152 | 3.24 | 1.52 | 2.13 |
| ff, gain 105 | 2.40 | 1.84 | 1.30 |

Model figures from the parameters of the model bench runs model-tt, model-ss and model-ff; deck figures are the loop bench's `kvco_ghz_per_v` in runs loop-tt, loop-ss and loop-ff. All schematic.

## Cause

The model's current is the ring's balanced supply current, and both the tuning table (frequency against that current) and the transconductance (that current against vctrl) are taken in it. The transconductance was taken at the middle band only. The ring's copy of the V-to-I's output falls steeply as the band current rises: with vctrl moved 10 mV either side of vref, the V-to-I's own supply current moves by the same 5 uA at band 0 and band 15, while the ring's current moves by 21 uA at band 0 and 4.6 uA at band 15 (operating points at tt, gain 128, offset 128, run kvdiag). The slope of the ring's current against vctrl at band 12 is therefore 0.63 of that at band 8, which the tuning table alone cannot show, and the model overstated the gain at 4 GHz by the ratios above. The vi_dc deck rerun at band 12, offset 220 (run kv-b12) gave 354 rather than 607 uA/V at gain 152, that is 2.02 GHz/V, the deck's figure.

## Fix

The characterisation's `vi_dc` deck now also takes the slope at every band at the middle codes, and the model keeps it as a table of the ring's copy factor against the static ring current (`control_copy`, 1 at the middle band). The oscillator gain at each N is the tuning slope times the transconductance times the copy factor at that N's current. The factor runs from 2.0 at band 0 to 0.44 at band 15 at every corner (model bench runs mk-tt, mk-ss and mk-ff).

The copy is the ring's own, so the passive crossings that the bound generator derives from a corner keep the copy's currents where they are, as they keep the ring's tuning. Against the characterised crossing (ss with R and C at 0.8, run mk-ss-rc08), that rule puts the copy's slope at the lock current within 15 %, where a copy that moved with the band currents was 40 % off, and the derived gain at 4 GHz within 12 % rather than 2.9 times.

## What it changed

- The gain at a fixed code now falls with N instead of rising: at tt it is 1.26 times higher at 2 GHz than at 4 GHz, where the old model had it at 0.49 times. The pump scale that holds Icp·Kvco/N across N fell from about 126/128 to 48/128 at N = 8. With the old pump scale the N = 8 loop ran about 2.5 times stronger than the N = 16 loop: the committed bound table under the corrected model gave bandwidths up to 15.7 MHz at tt and 13.7 MHz at ss and a least margin of 40.8 deg at ss (model bench runs mk-tt and mk-ss, on the old table).
- The bound table was generated again from the model bench runs mk-tt, mk-ss, mk-ff and mk-ss-rc08, with its guard band from the pair mk-ss and mk-ss-reltol3.
- At the loop bench's new codes (zeta 1, icp16 84, gain 182 at tt and ss; zeta 0, icp16 84, gain 168 at ff) the model gives 2.29, 1.75 and 2.57 GHz/V (`kvco_at_lock` on the parameters of mk-tt, mk-ss and mk-ff) and the loop deck 2.32, 1.75 and 2.76 GHz/V (`kvco_ghz_per_v`, loop bench runs lp-tt, lp-ss and lp-ff): ratios 0.99, 1.00 and 0.93. At the old codes the corrected model gives 1.98, 1.52 and 1.73 GHz/V against the deck's 2.00, 1.52 and 1.84.
- The pump at N = 8 now runs at 48/128 of icp16, so the least bound pump code is 32 at N = 8 (27 to 44 uA over the corners). The mismatch bench's worst code moved there, and at 2 ps steps its search did not settle at ff (run mm3-ff), because a run's charge noise moves the zero further at a weaker pump. Below 64 uA the bench now takes half the step and stops at the charge that 0.25 ps holds at 64 uA: 12.86, 17.76 and 18.24 ps against 20 ps at tt, ss and ff, and 12.85, 19.80 and 17.41 ps with doubled wire loads, each at code 32 (runs mm4-tt, mm4-ss and mm4-ff). The plan's 100 uA floor on the pump holds at no N = 8 code. A gain code that also follows N would let the pump stay higher at N = 8; it is not built.
