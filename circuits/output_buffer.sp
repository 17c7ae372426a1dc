* Output buffer
.subckt output_buffer vdd vss in out

* Load the ring phase
* Exactly the phase load inverter, because the ring balances its phases against it
Nmn1 stage1 in vss vss nmos_lvt l=20n nfin=2
Nmp1 stage1 in vdd vdd pmos_lvt l=20n nfin=3

* Taper up to the tile load
* Fan-out of about three a stage, with the 3:2 ratio of the first stage
Nmn2 stage2 stage1 vss vss nmos_lvt l=20n nfin=6
Nmp2 stage2 stage1 vdd vdd pmos_lvt l=20n nfin=9
Nmn3 stage3 stage2 vss vss nmos_lvt l=20n nfin=20
Nmp3 stage3 stage2 vdd vdd pmos_lvt l=20n nfin=30
* Sized for edges under 15 ps into 20 fF at ss
Nmn4 out stage3 vss vss nmos_lvt l=20n nfin=56
Nmp4 out stage3 vdd vdd pmos_lvt l=20n nfin=84

* Wire load
Cw1 stage1 vss {0.15f*wire_scale}
Cw2 stage2 vss {0.15f*wire_scale}
Cw3 stage3 vss {0.15f*wire_scale}
Cw4 out vss {0.15f*wire_scale}
.ends
