* Block alone, its input port loaded by the driver outside
.subckt wire_block vdd vss in out
Nmn out in vss vss nmos_lvt l=20n nfin=2
Nmp out in vdd vdd pmos_lvt l=20n nfin=3
Cwire out vss {0.15f*wire_scale}
.ends
