# Filter fit read C low at the higher damping codes

The first tt runs gave C = 14.9 pF and C3 = 1.55 pF as the mean over the four damping codes, against 17 pF and 1.545 pF drawn, although the low-frequency reactance at every code gives C + C3 = 18.56 pF. Fitted alone over 10 kHz to 10 GHz, code 2 gave C = 11.3 pF and R = 4.79 kOhm, and code 3 gave 14.5 pF and 5.88 kOhm. With the damping switches open, their capacitance (80 fins each) sits partway along the resistor string and adds poles above a few hundred MHz, which R, C and C3 alone cannot follow.

The fit now stops at 300 MHz, an octave above the filter's pole at every code. At tt it gives R = 2985, 3994, 4989 and 5999 Ohm for codes 0 to 3, C = 17.01 pF and C3 = 1.546 pF (checked against a separate least-squares solution of the same data). The least squares also moved from the normal equations to a QR factorisation. A test holds the code 2 run at tt to 17 pF.
