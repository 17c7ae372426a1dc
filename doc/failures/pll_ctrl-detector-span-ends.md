# Detector span ends on a state boundary

With the span held for a whole search, a reading still depended on how many codes the span held and where it sat. The scan takes the span from the first boundary to the code before the second, so both ends lie on a boundary, which is where the sampled phase crosses most often. At tt one state is 41.7 ps at 4 GHz and a delay step about 4.3 ps, so a span holds 9 or 10 codes depending on the static phase. A span of 9 codes misses most of one code's counts at the boundary, and one of 10 counts part of a code twice.

The model locked pll_ctrl on each of five codes of the tt table alone, one pass of 4096 edges, 12 readings a code (tt parameters of the model bench run logic/model-tt, scratch runs in logic/scratch, model). The scan found 10 codes at every code but 29/209, where it found 9.

| Code | Jitter (ps) | Codes | Mean reading, span from the boundary | Mean reading, span centred on a boundary |
|---|---|---|---|---|
| 25/168 | 9.12 | 10 | 11444 | 9593 |
| 27/188 | 8.65 | 10 | 10784 | 8987 |
| 29/209 | 8.27 | 9 | 8014 | 8415 |
| 31/229 | 7.96 | 10 | 9746 | 7981 |
| 33/249 | 7.71 | 10 | 9334 | 7568 |

With the ends on a boundary, the 9-code span read about 20 % below the trend of its neighbours, so 29/209 ranked below 31/229 and 33/249. The same effect moves a held reading when the static phase drifts by a fraction of a code during a search.

## Fix

The scan keeps the span's width, b - a codes for boundaries at a and b, and centres it on a boundary, from the middle of the state to the middle of the next where the line reaches that far, otherwise from the middle of the state before. Its ends then lie where the phase rarely crosses. The readings above then follow the jitter at every code, the 9-code span included. Where neither centred span fits the line, the span stays from a to b - 1. With 10 mV of ripple at 10 MHz the phase wanders across most of a state, so the ends still carry counts and a span of one code more or less moves the reading by about its share of the width (9 against 10 codes read about 6 % apart at tt). That is why each search holds its span and the model's detector case reads all its codes on one span.
