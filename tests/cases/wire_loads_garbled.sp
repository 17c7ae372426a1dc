* An unbalanced brace
Vdd vdd 0 {vdd}
Cwire out 0 {0.15f*wire_scale
.end
