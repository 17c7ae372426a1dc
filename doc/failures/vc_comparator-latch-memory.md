# Comparator repeats its last decision

The first cut of vc_comparator had a NAND set-reset latch wired straight to the latch nodes op and on. In the tt bench with vctrl 20 mV below vref for three cycles and then 2 mV above it, vc_high stayed at 0 on every following clock.

The NAND input that belongs to the low output has its channel inverted, because the other input (the opposite latch output) is high and pulls the source of the stacked device to ground. That side therefore presents more gate capacitance than the other, so the latch node it loads falls more slowly, and the comparator favours its previous decision by more than 2 mV.

The fix places a single-fin inverter on each of op and on and drives a NOR set-reset latch from those. Both inverters sit in the same state at every decision, so op and on see equal loads. After the change the comparator resolves 0.25 mV against a 20 mV opposite decision in the previous cycle at tt, ss, ff and both crossings, and no hysteresis is seen at 20 uV steps.
