# Loop ringing from the averaging networks

With 40 kOhm and 25 fF in each of the two averaging sections, the lower pole of each network sat near 60 MHz, close to the loop's crossover at 4 GHz. The tile duty rang from 49.2 to 51.2 % before it settled (run duty-dev/r55tt, tt, 4 GHz).

Fix. The sections are 20 kOhm and 25 fF, which moves that pole to about 120 MHz and leaves the clock ripple at the amplifier a few mV, and the integrating capacitor is 700 fF. The loop now settles in about 12 ns at tt and ff at 4 GHz and in about 35 ns at ss and 2 GHz, where its gain is lowest (runs duty-dev/u55tt, u45ff and u45ss).
