# Charge pump with shared steering switches

The pump was rebuilt with one steering pair a side on a common source node and a common sink node. Three failures came up on the way.

With LVT code switches at full width, the DC sweep at code 32 gave 2.3 to 2.7 % mismatch at ss and at ff 125 C 0.665 V, because the disabled PMOS switches leak about 2.6 times as much per fin as the NMOS ones. RVT code switches removed it, but the operating point failed with NaN node voltages at ff and at ss -40 C, as before. The PMOS code switches now have half the fins of their sources (LVT, 20 nm). Code 32 is then at 1.1 % or less at every corner, and every corner converges.

With the steering switches at 128 and 80 fins, the sweep at ss gave -3.0 % at code 255 with vctrl at 0.515 V and 2.7 % at code 32. The drop across the switches ate the 0.15 V headroom of the sources. They are now 256 fins (PMOS) and 160 fins (NMOS), RVT, with replica switches at the density of code 140.

In the pulse test (up and dn together for 50 ps every 4 ns) at tt, the net charge was -0.3 fC at vctrl 0.15 V and 2.4 fC at 0.55 V while each dummy switch gate was an inverted copy of its output switch gate. Each switch then handed the current over at its own threshold, which moves with vctrl. The dummy gates are now driven from upb and dn through their own NOR and NAND, so that the hand-over happens where the two gate edges cross. The net charge is within 0.2 fC over the window at tt, ss and ff.
