* Ring restore buffer
.subckt restore_buffer vdd vss in out

* Input stage
* Same size as every other phase load, so p0 matches p1 and p2
Nmn_in middle in vss vss nmos_lvt l=20n nfin=2
Nmp_in middle in vdd vdd pmos_lvt l=20n nfin=3

* Output stage
* Fan-out of about two into the divider clock input keeps edges near 10 ps
Nmn_out out middle vss vss nmos_lvt l=20n nfin=4
Nmp_out out middle vdd vdd pmos_lvt l=20n nfin=6

* Wire load
Cwire_middle middle vss {0.15f*wire_scale}
Cwire_out out vss {0.15f*wire_scale}
.ends
