* TSPC divide-by-2
.subckt div2_tspc vdd vss clk q

* Sample the fed-back state while clk is low
* Series pair at two fins keeps the precharge of a fast enough at ss
Nmp1 s1 state vdd vdd pmos_lvt l=20n nfin=2
Nmp2 a clk s1 vdd pmos_lvt l=20n nfin=2
* One fin is enough to pull a low and keeps the state node lightly loaded
Nmn1 a state vss vss nmos_lvt l=20n nfin=1

* Evaluate a on the rising edge
* Clock devices at two fins so the four clock gates total four fins of each type
Nmp3 b clk vdd vdd pmos_lvt l=20n nfin=2
Nmn2 b a s2 vss nmos_lvt l=20n nfin=2
Nmn3 s2 clk vss vss nmos_lvt l=20n nfin=2

* Drive the state node while clk is high
* Two fins each so the state settles well inside half a 5 GHz cycle at ss
Nmp4 state b vdd vdd pmos_lvt l=20n nfin=2
Nmn4 state clk s3 vss nmos_lvt l=20n nfin=2
Nmn5 s3 b vss vss nmos_lvt l=20n nfin=2

* Buffer the output
* Sized to drive the counter clock at full swing with edges near 20 ps
Nmp6 q state vdd vdd pmos_lvt l=20n nfin=3
Nmn6 q state vss vss nmos_lvt l=20n nfin=2

* Wire load on every internal net and the output
Cw1 s1 vss {0.15f*wire_scale}
Cw2 a vss {0.15f*wire_scale}
Cw3 b vss {0.15f*wire_scale}
Cw4 s2 vss {0.15f*wire_scale}
Cw5 state vss {0.15f*wire_scale}
Cw6 s3 vss {0.15f*wire_scale}
Cw7 q vss {0.15f*wire_scale}
.ends div2_tspc
