* A deck that loads a block's output a second time
.subckt wire_inverter vdd vss in out
Nmn out in vss vss nmos_lvt l=20n nfin=2
Nmp out in vdd vdd pmos_lvt l=20n nfin=3
Cwire out vss {0.15f*wire_scale}
.ends

Vdd vdd 0 {vdd}
Vin in 0 0
Xinverter vdd 0 in out wire_inverter
Cout out 0 {0.15f*wire_scale}
.end
