# V-to-I gain floor too high at gain code 0

The first ring bench at tt (band 4, offset 128) gave Kvco of 2.1 GHz/V at gain 0 against the 0.5 GHz/V aimed for, and 3.8 GHz/V at gain 128. A DC sweep of the converter showed about 40 uA/V of extra transconductance at vctrl = vref. The pair sources sat near 0.1 V, which left the l=40n tail sinks at the edge of saturation, so the tail current followed the vctrl-side source. The pair was widened to 96 fins of l=20n SLVT, the tails were lengthened to l=100n, the pair loads widened to 48 fins, and the fixed degeneration resistor was removed. The lowest gain is now set by the remaining tail and input-device conductance, and the bench gives 0.52, 2.78 and 4.43 GHz/V at gain 0, 128 and 255.
