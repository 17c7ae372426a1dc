# Tail currents from weak-inversion mirrors

The two amplifier tails were first mirrored from one diode fed by 300 kOhm. The mirror runs in weak inversion, so the 15 mV draws of the diode and the tail moved the tail current by a factor of e per 34 mV. In one seed the sense amplifier's current rose 2.4 times, its resistor loads fell to 0.13 V, the integrating amplifier's tail collapsed and vc sat at the rail. The tile duty was 52.3 % from a 45 % input and 53.5 % from 55 % (run duty-dev/n45_2 and n55_2, tt, 4 GHz).

Fix. Both tails are resistors (56 kOhm and 36 kOhm). The tail current now follows the common-mode level less the pair's gate voltage, which moves with the corner but not with a single device's draw.
