# Pump currents at DC rail the balance amplifier

With the rebuilt pump, a DC operating point with up alone gave 1.11 mA into vctrl at code 128 at tt, where about 128 uA was expected. The balance amplifier holds the dummy node at vctrl while both sides are off. With one side on for good, the dummy node carries only the other side's current, so at DC the amplifier runs the source bias to its limit. In the loop it never gets there, because its 2 pF holds vbp through a 30 to 50 ps reset pulse.

The pump deck (`pump_dc`) now takes the idle operating point first (both off), copies the amplifier output xpump.vbp into a source, connects that source through 1 Ohm, and only then turns one side on. At tt the source and sink currents then agree within 0.27 % over every measured code at vctrl = 0.15, 0.35 and 0.55 V, and code 255 gives 255.7 uA up and 255.6 uA down at vref. The noise deck (`pump_noise`) holds vbp the same way before it turns both sides on.

Without the hold, one operating point with dn alone (code 1, vctrl = 0.55 V) did not converge with a 1 mOhm hold resistor. A 1 Ohm hold converges at every point and moves vbp by microvolts.
