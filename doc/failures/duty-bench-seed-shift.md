# Duty bench 4 GHz runs started from the seed's 2 GHz shift

## What was seen
To shorten the duty bench, each seed ran 20 ns at 2 GHz first, and its 4 GHz run started with vc moved by as much as the seed had moved it at 2 GHz and ran 12 ns. In the runs with one path a seed (run dd-dev1-tt, schematic), the seeds' vc had moved within 3 mV alike at both rates for most seeds, but by 12.8 mV at 4 GHz against 20.9 mV at 2 GHz for seed 8. With the shifted start (runs dd-tt and dd-ss, schematic), seed 8 at 4 GHz started at 52.3 % where it started at 45.5 % from the nominal state, and still read 48.85 and then 49.99 % in the two last spans at tt, and 50.38 and then 49.47 % at ss. settle_change_max_pct rose to 1.14 at tt and 0.91 at ss, against 0.30 at tt for both rates run 20 ns from the nominal state (run dd-dev1-tt). For seed 4 at tt, moving the averaging nodes by the seed's shift as well lowered the first peak from 51.8 to 51.5 % but left the ringing after it, and setting the amplifier's inner nodes from the nominal run changed nothing (development decks in dd-ic).

## Cause
A seed's mismatch moves vc partly by a fixed skew in picoseconds, which asks for the same vc shift at both rates, and partly by an offset of the sense amplifier in percent of the period, which does not. One run at 2 GHz cannot tell the two apart. The loop rings with a period of about 12 ns, so a start 2 to 3 % off takes the whole 20 ns.

## Fix
Every seed's run starts from the settled nominal state of its rate and input and lasts 20 ns at both rates. The shorter run would need a better damped corrector loop.
