# Charge pump balance capacitor referred to vdd

The first balance amplifier had its 2 pF pole capacitor from vbp to vdd, so that the source gates would follow the supply. The mismatch bench starts each transient from initial conditions (uic) with the operating point of the pump, as the loop runs do, and vdd is not in that list. The capacitor then started with vdd counted as 0 V, vbp jumped to 1.16 V when the supply came up, the sources turned off and the dummy node fell to 0 V. The first cycle showed about 20 fC of net charge at zero phase (tt, seed 1, vctrl 0.15 V, build/dev runs of the mismatch deck). The capacitor now goes from vbp to vss, and the same run starts balanced, with dummy within 1 mV of vctrl.
