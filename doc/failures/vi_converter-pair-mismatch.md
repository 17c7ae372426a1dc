# Ring current spread under device mismatch

## What was seen

The V-to-I bench at tt (20 seeds of 15 mV threshold mismatch on every converter device) gave probe currents at band 8, offset 0 from 1.2 uA to 1677 uA against 705 uA without mismatch. In seed 5 the middle chain had almost no current left, so its offset transfer was no longer a sum of bit weights (the assembled and simulated code 255 differed by 66 % of full scale), and the worst DNL read 67 LSB.

## Cause

vbn takes the difference of the two sides of the gain pair. The vctrl side is copied into vbn by one PMOS mirror, and the vref side is taken out of it through a PMOS mirror and an NMOS mirror. With 30 uA tails, each of those six devices moves its copy by several uA under a 15 mV offset, and in seed 5 the error (return devices at +31 mV and -31 mV) was larger than the band current.

Every other copy on the way to the ring adds its own error as well (fixed and offset pass to copy, band reference to cells, dac diode to vbn, vbn diode to the ring), and these devices run near weak inversion, where 15 mV moves a copy by 30 to 40 %.

## Attempts

Attempt 1: the tails are about 15 uA each in place of 30 uA, which halves the pair's error. The same bench then gave 80 uA to 2592 uA at band 8, offset 0, which is wider than the sixteen bands can correct.

Attempt 2: the copies that the sensitivity runs named were degenerated or lengthened, within the headroom that band 15 at offset 255 and the control window leave.

| Change | Reason |
|---|---|
| 50 mV source resistors on the bias input diode, the fixed-current copy, both tails and the offset amplifier's tail | each moved the band-8 current by 8 to 23 % for 15 mV |
| 25 mV at 15 uA on the pair loads, the return mirror and both copies into vbn | 50 mV cut the gain at the top of the control window by a fifth |
| band reference diode and band sinks 80 nm long | 160 nm, with the DAC copy as long, cost 11 % of the current at band 15, offset 255 |
| 180 Ohm and 135 Ohm under the DAC diode and its copy (60 mV at the top of band 15) | more cost the top band its headroom |

The ring current's linear sensitivity to one 15 mV draw on each converter device, summed in quadrature, fell from 101 % to 73 % of the code-0 current at band 0 and from 72.5 % to 51.5 % at band 8 (one chain, operating points at tt, schematic, build/vi3/sens). Over the V-to-I bench's 20 seeds at tt the code-0 current now lies between these shares of its value without mismatch, against the earlier converter's seeds (its stored netlists rerun at reltol 1e-4, build/vi3/seeds):

| Band | Before | After |
|---|---|---|
| 0 | 0.0003 to 3.7 | 0.10 to 2.68 |
| 8 | 0.15 to 2.87 | 0.29 to 2.21 |
| 15 | 0.29 to 2.47 | 0.44 to 2.01 |

At tt no chain collapses to a few microamperes any more (the least code-0 current at the low band is 34 uA, in seed 11), and the largest offset step under mismatch fell from 20.5 % to 0.91 % of the ring frequency (low band, seed 13, where the code-0 current is 40 uA). Every seed converged, and the bench passes (build/vi3/vi_tt5, schematic). At ff (0.735 V, -40 C), where the devices run in weaker inversion, seed 13 still leaves the low band with 1.3 uA (0.003 of its value without mismatch), band 8 spans 0.22 to 2.61 and band 15 0.38 to 2.37, and the largest step reaches 5.9 % at the low band (build/vi3/vi_ff, with the RVT leg switches of the note on leg switch leakage). The spread is still wider than the bands can correct, so the aim of the plan is missed. The relative noise into p0 fell from 16.5 to 14.9e-15 per Hz at 1 MHz and from 12.9 to 11.6e-15 at 10 MHz (ring_noise deck at tt, band 8, offset 128, build/vi3/noise, schematic, before the leg switch change).

## What is open

At band 0 the largest shares left are the output diode (31 % for 15 mV, set by the ring's own current density, which the converter cannot change), the DAC diode and its copy (25 % and 30 %), the band-0 sink and the band reference (26 % and 21 %), and the six pair mirrors (13 to 15 % each). Each of these runs in weak or moderate inversion at 0.7 V, where 15 mV moves a copy by 20 to 35 %, and more degeneration costs either the top band's range or the gain at the top of the control window. Taking the DAC's PMOS copy out of the path (the band cells drawing on the PMOS bias diode directly) and degenerating the ring's starving devices are the steps left. The range at every corner has margin for the nominal spread only.
