# Sample delay range short of one state at ff

With a 0.25 fF load unit the line's 31 steps spanned 84.9 ps at ff (0.735 V, -40 C, passives at 0.8), and its shortest step was 2.48 ps. One phase state at 2 GHz is 83 ps wide, so the sequencer would have had almost no margin to find a whole state at N = 8, and the shortest step was under the 2.7 ps that the detector's reading allows at ff. The run was the sample delay deck swept over every code (`benches/sample_delay.sp`, schematic).

The load unit is now 0.29 fF. The same deck gives a range of 94.6 ps at ff with steps of 2.80 to 3.19 ps, and 139.9 ps at tt with steps of 4.23 to 4.66 ps. The slow corner has the longest steps (6.48 to 6.79 ps), which still leaves six codes in a 42 ps state at 4 GHz.
