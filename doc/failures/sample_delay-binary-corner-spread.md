# Sample delay binary loads short at ff

The first binary-weighted line (one switch a bit and node, two-fin drivers straight onto the loaded nodes) gave 3.2 to 4.2 ps steps at tt, but at ff the step from code 15 to 16 was 1.1 ps and from 7 to 8 was 1.6 ps, against an average of 2.5 ps. At ss the steps reached 7.2 ps. Two causes added up. The wire and hold-device capacitance on each load node does not scale with the bit, so it had been taken off each load capacitor, but inside the cap_scale product, so it was under-corrected at ff and the LSB came out heavy. The step was also set by the transistor driver alone, whose strength changes about two to one from ss to ff, on top of the 1.5 to 1 change of cap_scale, so the ss to ff step ratio was 3.0.

The fixed parasitic (0.154 fF) is now subtracted outside the cap_scale product. Each loaded node is driven through a 7 kOhm resistor from a four-fin inverter, so the resistor, which follows res_scale, sets most of the step. The ss to ff ratio dropped to 2.1, and the carry steps are now 2.4 to 2.9 ps at ff and 5.8 to 6.2 ps at ss.
