# Ring current spread under device mismatch

## What was seen

The V-to-I bench at tt (20 seeds of 15 mV threshold mismatch on every converter device) gave probe currents at band 8, offset 0 from 1.2 uA to 1677 uA against 705 uA without mismatch. In seed 5 the middle chain had almost no current left, so its offset transfer was no longer a sum of bit weights (the assembled and simulated code 255 differed by 66 % of full scale), and the worst DNL read 67 LSB.

## Cause

vbn takes the difference of the two sides of the gain pair. The vctrl side is copied into vbn by one PMOS mirror, and the vref side is taken out of it through a PMOS mirror and an NMOS mirror. With 30 uA tails, each of those six devices moves its copy by several uA under a 15 mV offset, and in seed 5 the error (return devices at +31 mV and -31 mV) was larger than the band current.

Every other copy on the way to the ring adds its own error as well (fixed and offset pass to copy, band reference to cells, dac diode to vbn, vbn diode to the ring), and these devices run near weak inversion, where 15 mV moves a copy by 30 to 40 %.

## Fix and what is open

The tails are now about 15 uA each, which halves the pair's error, and no chain collapses any more. The spread is still large: the same bench with the smaller tails gave 80 uA to 2592 uA at band 8, offset 0, which is wider than the sixteen bands can correct. The copies must run in stronger inversion or with source degeneration before the range holds under mismatch. This is not done.
