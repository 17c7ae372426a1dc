* Programmable divide-by-4-to-8 counter

* TSPC flip-flop with both outputs
.subckt div_counter_dff vdd vss clk d q qn drive=1

* Sample d while clk is low
* One fin in all three stages, because the counter clock is at most 2.5 GHz
Nmp1 s1 d vdd vdd pmos_lvt l=20n nfin=1
Nmp2 a clk s1 vdd pmos_lvt l=20n nfin=1
Nmn1 a d vss vss nmos_lvt l=20n nfin=1

* Evaluate on the rising edge
Nmp3 b clk vdd vdd pmos_lvt l=20n nfin=1
Nmn2 b a s2 vss nmos_lvt l=20n nfin=1
Nmn3 s2 clk vss vss nmos_lvt l=20n nfin=1

* Drive qn while clk is high
Nmp4 qn b vdd vdd pmos_lvt l=20n nfin=1
Nmn4 qn clk s3 vss nmos_lvt l=20n nfin=1
Nmn5 s3 b vss vss nmos_lvt l=20n nfin=1

* Buffer qn
* Set by the load, one fin inside the count and two for the fb output
Nmp6 q qn vdd vdd pmos_lvt l=20n nfin={drive}
Nmn6 q qn vss vss nmos_lvt l=20n nfin={drive}

* Hold qn while clk is low
* Long and weak so the last stage overrides it easily. It gives qn a DC path,
* so the counter has an operating point while its clock is held.
Nmp7 qn q vdd vdd pmos_lvt l=100n nfin=1
Nmn7 qn q vss vss nmos_lvt l=100n nfin=1

* Wire load
Cw1 s1 vss {0.15f*wire_scale}
Cw2 a vss {0.15f*wire_scale}
Cw3 b vss {0.15f*wire_scale}
Cw4 s2 vss {0.15f*wire_scale}
Cw5 s3 vss {0.15f*wire_scale}
.ends div_counter_dff

* Inverter
* Minimum size, each drives one or two gates
.subckt div_counter_inv vdd vss a y
Nmp1 y a vdd vdd pmos_lvt l=20n nfin=1
Nmn1 y a vss vss nmos_lvt l=20n nfin=1
.ends div_counter_inv

* Three-input NAND
* Minimum size, the next-state path has most of a 400 ps cycle
.subckt div_counter_nand3 vdd vss a b c y
Nmp1 y a vdd vdd pmos_lvt l=20n nfin=1
Nmp2 y b vdd vdd pmos_lvt l=20n nfin=1
Nmp3 y c vdd vdd pmos_lvt l=20n nfin=1
Nmn1 y a s1 vss nmos_lvt l=20n nfin=1
Nmn2 s1 b s2 vss nmos_lvt l=20n nfin=1
Nmn3 s2 c vss vss nmos_lvt l=20n nfin=1
Cw1 s1 vss {0.15f*wire_scale}
Cw2 s2 vss {0.15f*wire_scale}
.ends div_counter_nand3

* Two-input NOR
* Minimum size, it drives two gates
.subckt div_counter_nor2 vdd vss a b y
Nmp1 s1 a vdd vdd pmos_lvt l=20n nfin=1
Nmp2 y b s1 vdd pmos_lvt l=20n nfin=1
Nmn1 y a vss vss nmos_lvt l=20n nfin=1
Nmn2 y b vss vss nmos_lvt l=20n nfin=1
Cw1 s1 vss {0.15f*wire_scale}
.ends div_counter_nor2

* Next-state gate, y = not (a1 a2 + b)
* Minimum size, it drives one flip-flop input
.subckt div_counter_aoi21 vdd vss a1 a2 b y
Nmp1 s1 a1 vdd vdd pmos_lvt l=20n nfin=1
Nmp2 s1 a2 vdd vdd pmos_lvt l=20n nfin=1
Nmp3 y b s1 vdd pmos_lvt l=20n nfin=1
Nmn1 y a1 s2 vss nmos_lvt l=20n nfin=1
Nmn2 s2 a2 vss vss nmos_lvt l=20n nfin=1
Nmn3 y b vss vss nmos_lvt l=20n nfin=1
Cw1 s1 vss {0.15f*wire_scale}
Cw2 s2 vss {0.15f*wire_scale}
.ends div_counter_aoi21

* Next-state gate, y = not (a1 a2 + b1 b2 + c1 c2)
* Minimum size, the three-high p stack still settles in under 100 ps at ss
.subckt div_counter_aoi222 vdd vss a1 a2 b1 b2 c1 c2 y
Nmp1 s1 a1 vdd vdd pmos_lvt l=20n nfin=1
Nmp2 s1 a2 vdd vdd pmos_lvt l=20n nfin=1
Nmp3 s2 b1 s1 vdd pmos_lvt l=20n nfin=1
Nmp4 s2 b2 s1 vdd pmos_lvt l=20n nfin=1
Nmp5 y c1 s2 vdd pmos_lvt l=20n nfin=1
Nmp6 y c2 s2 vdd pmos_lvt l=20n nfin=1
Nmn1 y a1 s3 vss nmos_lvt l=20n nfin=1
Nmn2 s3 a2 vss vss nmos_lvt l=20n nfin=1
Nmn3 y b1 s4 vss nmos_lvt l=20n nfin=1
Nmn4 s4 b2 vss vss nmos_lvt l=20n nfin=1
Nmn5 y c1 s5 vss nmos_lvt l=20n nfin=1
Nmn6 s5 c2 vss vss nmos_lvt l=20n nfin=1
Cw1 s1 vss {0.15f*wire_scale}
Cw2 s2 vss {0.15f*wire_scale}
Cw3 s3 vss {0.15f*wire_scale}
Cw4 s4 vss {0.15f*wire_scale}
Cw5 s5 vss {0.15f*wire_scale}
.ends div_counter_aoi222

* Next-state gate, y = not (a1 a2 a3 + b1 b2 + c1 c2)
* Minimum size, same timing budget as the aoi222
.subckt div_counter_aoi322 vdd vss a1 a2 a3 b1 b2 c1 c2 y
Nmp1 s1 a1 vdd vdd pmos_lvt l=20n nfin=1
Nmp2 s1 a2 vdd vdd pmos_lvt l=20n nfin=1
Nmp3 s1 a3 vdd vdd pmos_lvt l=20n nfin=1
Nmp4 s2 b1 s1 vdd pmos_lvt l=20n nfin=1
Nmp5 s2 b2 s1 vdd pmos_lvt l=20n nfin=1
Nmp6 y c1 s2 vdd pmos_lvt l=20n nfin=1
Nmp7 y c2 s2 vdd pmos_lvt l=20n nfin=1
Nmn1 y a1 s3 vss nmos_lvt l=20n nfin=1
Nmn2 s3 a2 s4 vss nmos_lvt l=20n nfin=1
Nmn3 s4 a3 vss vss nmos_lvt l=20n nfin=1
Nmn4 y b1 s5 vss nmos_lvt l=20n nfin=1
Nmn5 s5 b2 vss vss nmos_lvt l=20n nfin=1
Nmn6 y c1 s6 vss nmos_lvt l=20n nfin=1
Nmn7 s6 c2 vss vss nmos_lvt l=20n nfin=1
Cw1 s1 vss {0.15f*wire_scale}
Cw2 s2 vss {0.15f*wire_scale}
Cw3 s3 vss {0.15f*wire_scale}
Cw4 s4 vss {0.15f*wire_scale}
Cw5 s5 vss {0.15f*wire_scale}
Cw6 s6 vss {0.15f*wire_scale}
.ends div_counter_aoi322

* The count runs down from the loaded value through 0, 7 and 6 to the
* terminal state 5, where the next edge loads sel again, so a cycle has sel + 4
* states and every power-up state reaches state 5 within eight clocks.
.subckt div_counter vdd vss clk sel0 sel1 sel2 fb

* Count register
Xff0 vdd vss clk nd0 nq0 q0 div_counter_dff
Xff1 vdd vss clk nd1 nq1 q1 div_counter_dff
Xff2 vdd vss clk nd2 nq2 q2 div_counter_dff

* Decode the terminal state
Xtc vdd vss q2 nq1 q0 ntc div_counter_nand3
Xtcinv vdd vss ntc tc div_counter_inv
* Load 4 for sel = 5 to 7 by masking the two low load bits with sel2
Xtcm vdd vss ntc sel2 tcm div_counter_nor2

* Decrement or load
Xnext0 vdd vss tcm sel0 nq0 nd0 div_counter_aoi21
Xnext1 vdd vss q1 q0 nq1 nq0 tcm sel1 nd1 div_counter_aoi222
Xnext2 vdd vss nq2 nq1 nq0 q2 q1 tc sel2 nd2 div_counter_aoi322

* Retime the terminal state
Xffo vdd vss clk tc fb fbn div_counter_dff drive=2

* Wire load
Cw1 q0 vss {0.15f*wire_scale}
Cw2 q1 vss {0.15f*wire_scale}
Cw3 q2 vss {0.15f*wire_scale}
Cw4 nq0 vss {0.15f*wire_scale}
Cw5 nq1 vss {0.15f*wire_scale}
Cw6 nq2 vss {0.15f*wire_scale}
Cw7 nd0 vss {0.15f*wire_scale}
Cw8 nd1 vss {0.15f*wire_scale}
Cw9 nd2 vss {0.15f*wire_scale}
Cw10 ntc vss {0.15f*wire_scale}
Cw11 tc vss {0.15f*wire_scale}
Cw12 tcm vss {0.15f*wire_scale}
Cw13 fbn vss {0.15f*wire_scale}
Cw14 fb vss {0.15f*wire_scale}
.ends div_counter
