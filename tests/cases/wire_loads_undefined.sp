* An instance of a subcircuit that is not defined
Vdd vdd 0 {vdd}
Xmissing vdd 0 in out no_such_block
Cout out 0 {0.15f*wire_scale}
.end
