# Bias slow start-up

With the compensation capacitor in place, a start-up device that only pulled vbp down took 248 ns to bring the current to 90 % at ss, over the 200 ns limit. The weak kick left vsense to charge the 1 pF at about 2 uA. The fix drives a one-fin PMOS from vdd into vsense through a low-threshold inverter of the detector node, so vsense is charged at about 10 uA while vgate is low. Start-up now takes 15 to 45 ns across the corners and crossings.
