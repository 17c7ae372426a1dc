# Sense amplifier offset under mismatch

The first corrector compared the averages of out and c on one pair of single devices with a PMOS mirror. Every device carries its own 15 mV threshold draw whatever its size, so the pair alone gave about 21 mV of offset sigma, while 2 % of duty is only 28 mV between the two averages. A mismatch sweep of eight seeds on a development deck (runs duty-dev/m45_* and m55_*, tt, 4 GHz) spread the corrected duty from 48.8 to 51.5 %.

Fix. The sensing became two stages. The sense amplifier is 32 separate one-fin devices on each side, loaded by resistors, which add no spread of their own. The integrating amplifier behind it has four devices to each position and is divided by the sense amplifier's gain of about 7. DC sweeps of the amplifier alone over ten seeds (duty-dev/amp) gave an input offset of 2 mV rms from the sense pair, 2.4 mV from the integrating amplifier and 3.5 mV rms together, against 10 mV for 16 devices a side with single-device integrating stages.
