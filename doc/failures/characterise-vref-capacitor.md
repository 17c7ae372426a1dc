# Characterisation decks with the old vref capacitor

The characterisation decks that stand in for the bias block (oscillator, isf, vi_dc, vi_pole and vi_step in `benches/characterise/`) copy its vref divider, 100 kOhm over 100 kOhm, with the capacitor it had before the noise changes, 2 pF. The bias block now holds vref with 8 pF, so its pole sits at 400 kHz and not at 1.6 MHz.

In the ripple runs the 2 pF left about 0.8 mV of the 10 mV supply ripple on vref at 10 MHz, where the bias block leaves about 0.2 mV. The pair reads vctrl against vref, so the ring moved about 0.08 % more at the middle gain code than the loop would, and the model's calibration_step and its ripple cases took that move.

## Fix

Every deck's stand-in divider now carries 8 pF with cap_scale, as the bias block does. The model benches at tt, ss, ff and ss with R and C at 0.8 were run again on the corrected decks before the bound table was generated.
