# PFD reset pulse spread over corners

The reset pulse must lie between 30 and 50 ps at every corner, a spread of 1.67 to 1 from ff to ss. Every figure below is from `benches/pfd.sp` on the schematic. ff sets the lower bound and must keep both outputs clear of a dead zone, so each attempt keeps ff at or above 31 ps.

## Attempt 1
Three LVT delay stages at 40 nm: 51.2 ps at tt, 70.9 ps at ss and 38.7 ps at ff (58.5 ps at ss and -40 C, 51.8 ps at ff, 0.665 V and 125 C). Making the middle and last stages 20 nm gave 44.6, 61.3 and 33.9 ps.

## Attempt 2
All three LVT stages at 20 nm: 42.1 ps at tt, 57.8 ps at ss and 31.9 ps at ff (48.9 ps at ss and -40 C, 41.6 ps at ff, 0.665 V and 125 C). An LVT inverter chain of the kit runs 1.84 times slower at ss (0.665 V, 125 C) than at ff (0.735 V, -40 C).

## Attempt 3
The NOR, five delay stages and the output drivers in SLVT, whose delay spreads less from ff to ss, with the flops kept LVT because SLVT leakage at 125 C set a flop with no edge. The clean-clone sign-off at ea258ce gives 39.6 ps at tt, 53.5 ps at ss and 31.0 ps at ff, a spread of 1.73.

## Analysis
No gate delay of the kit spreads less than the 1.67 that the window allows, and the flops' own share of the loop stays LVT. Two other delay elements were checked by DC current and a small fit, not built. A resistor charging gate capacitance spreads 1.5 to 1, because the ss corner pairs slow devices with 1.2 times the resistance and ff with 0.8, so with the gate delays that remain in the reset loop (about 20 ps at tt) the range closes only if that loop is cut to about 12 ps. A current-starved stage biased near threshold from a resistive divider is fast when hot and so evens out ss against ff, but at ss and -40 C it is 2.2 times slower than at tt. The pulse at ss therefore stays open, at 53.5 ps.
