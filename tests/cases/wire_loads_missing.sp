* A buffer with its inner net unloaded, and two unloaded deck nets
.subckt wire_buffer vdd vss in out
Nmn1 inner in vss vss nmos_lvt l=20n nfin=2
Nmp1 inner in vdd vdd pmos_lvt l=20n nfin=3
Nmn2 out inner vss vss nmos_lvt l=20n nfin=2
Nmp2 out inner vdd vdd pmos_lvt l=20n nfin=3
* A load to the supply or without wire_scale is no wire load
Cinner inner vdd {0.15f*wire_scale}
Cout out vss {0.15f*wire_scale}
.ends

Vdd vdd 0 {vdd}
Vdrive drive 0 {vdd}
Rdesign drive scaled {1k*res_scale}
Xbuffer vdd 0 scaled middle wire_buffer
Nload_n sink middle 0 0 nmos_lvt l=20n nfin=1
Nload_p sink middle vdd vdd pmos_lvt l=20n nfin=2
Csink sink 0 1f
.end
