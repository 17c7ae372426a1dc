* Two inverters, every net loaded once
.subckt wire_inverter vdd vss in out
Nmn out in vss vss nmos_lvt l=20n nfin=2
Nmp out in vdd vdd pmos_lvt l=20n nfin=3
Cwire out vss {0.15f*wire_scale}
.ends

Vdd vdd 0 {vdd}
Vcode code_drive 0 {vdd}
Rcode code_drive code 1k
Xfirst vdd 0 code middle wire_inverter
Xsecond vdd 0 middle out wire_inverter
Ctile out 0 20f
.end
