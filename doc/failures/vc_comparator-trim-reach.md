# Comparator trim reach changes with corner

The first offset trim kept the LVT input pair (two fins at 40n) and hung two complementary binary capacitor banks with the same 0.25 fF unit on the integrating nodes xp and xn, over 3 fF of base load each. The trip point (vctrl - vref at which vc_high turns high) was found on the schematic without mismatch, by a development deck that bisects the input over single decisions from reset (0.6 mV resolution):

| Corner | Code 0 (mV) | Code 31 (mV) |
|---|---|---|
| tt | +98.7 | -59.5 |
| ss | +107.0 | -84.7 |
| ff | +97.0 | -57.1 |

Two effects added up. A load ratio shifts the trip by about I/gm of the input device times the log of the ratio. The LVT pair sits in moderate inversion at vdd/2, where I/gm follows kT/q, so the reach on the low side grew by half from ff to ss. In strong inversion a trip above vref also takes more input than the same ratio below it, so the steps above vref were 6.2 to 6.7 mV against 3.6 to 5.3 mV below. The residual after a search is up to one step, so these steps left no room under the 6.7 mV target.

The input pair is now SLVT at 40n, in strong inversion at vdd/2, where I/gm changes little with temperature. The xp bank has a 0.74 fF unit and the xn bank a 0.32 fF unit over base loads of 10 and 16.72 fF, which evens out the steps on both sides and keeps code 16 balanced. The same deck then gave +68.3 and -65.3 mV at tt, +70.6 and -70.6 mV at ss, and +69.4 and -64.2 mV at ff, with steps of 4.1 mV about the middle code and 4.7 mV at the ends at tt.
