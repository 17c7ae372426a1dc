# PFD reset pulse over 50 ps at ss

The reset pulse must lie between 30 and 50 ps at tt, ss, ff and the four crossings. Gate delays alone cannot do it. Over the reset loop the LVT PFD spreads 1.81 to 1 from ff to ss, and the window allows 1.67. The spread is made of process (1.39 at fixed supply and temperature), temperature (1.18, the hot corner is slow) and supply (1.10).

Attempt 1. Every device of the PFD was made SLVT, and the delay chain went from three one-fin stages to five stages at one, two, two, three and three fins, so that ff sits just above 30 ps. benches/pfd.sp on the schematic gave 39.0 ps at tt, 52.2 ps at ss, 30.8 ps at ff, 43.1 ps at ss, 0.665 V and -40 C, 39.3 ps at ff, 0.665 V and 125 C, 52.2 ps at ss with R and C at 0.8 and 30.8 ps at ff with R and C at 1.2 (runs build/pump/pfd1-*). The spread fell to 1.70, so ss stayed 2.2 ps over the limit. The mismatch bench then showed a worse fault. In seed 10 at ss a flop set itself about 1.3 ns after a reset, with no clock edge. Its x node floats low while clk is high after a reset, and the SLVT precharge devices leaked it up at 125 C.

Attempt 2. The flops went back to LVT, and the NOR, the delay chain and the output drivers stayed SLVT. The delay stages are now two, three, three, three and three fins. benches/pfd.sp gives 39.6 ps at tt, 53.5 ps at ss, 31.0 ps at ff, 44.0 ps at ss, 0.665 V and -40 C, 40.2 ps at ff, 0.665 V and 125 C, 53.5 ps at ss with R and C at 0.8 and 31.0 ps at ff with R and C at 1.2 (runs build/pump/pfd2-*). The spread is 1.73, so ss is 3.5 ps over the limit. The output held through a missing fb edge still holds at 0.665 V for 4.04 ns (miss=1 at ss and at ff, 0.665 V and 125 C, runs build/pump/pfdmiss2-*).

Other elements were checked on small probe decks (build/pump/probe) and not adopted:

| Element | ss/ff delay spread | Why it fails |
|---|---|---|
| LVT, RVT, SLVT and SRAM inverter rings | 1.84 to 2.18 | every flavour is slower when hot at these supplies, so none evens out ss against ff |
| SLVT at 40 nm | 1.90 | longer devices spread more |
| Weaker output pull-ups in the PFD driver, which subtract a PMOS edge from the pulse | 1.70 (from 1.715) | gains little and skews up against upb by 3.8 ps at ss |
| Inverters on a rail one threshold below vdd | 1.70 | the low rail spreads with process |
| Inverter starved by a mirror | 2.07 | follows the PMOS current, which spreads the most |

An element that is faster when hot (near threshold) spreads far more with process, so the crossing at ss and -40 C rules it out, as the first note found. The pulse at ss is left at 53.5 ps, with ff kept above 30 ps to keep both outputs clear of a dead zone. The row is out of reach with gate delay; a delay that tracks the reference period (a small delay-locked loop) is the remaining way.
