* Ring phase sampler

* TSPC flop on the falling edge of clkb, output equal to the complement of d
.subckt phase_sampler_flop vdd vss d clkb top q

* Input latch, transparent while clkb is high
* Minimum size, d is the isolated phase and its load must stay small
Nmn1 x1 d vss vss nmos_lvt l=20n nfin=1
Nmn2 x clkb x1 vss nmos_lvt l=20n nfin=1
Nmp3 x d vdd vdd pmos_lvt l=20n nfin=1

* Discharged stage, evaluates while clkb is low
* Minimum discharge device, it has the whole low clock phase
Nmn4 y clkb vss vss nmos_lvt l=20n nfin=1
* Two fins, y must rise and pin x before the next phase edge can reach d
Nmp5 y x top vdd pmos_lvt l=20n nfin=2

* Output stage, drives q while clkb is low
* Two fins for the logic load, series pair included
Nmn7 q y vss vss nmos_lvt l=20n nfin=2
* Keep the y device on the supply side. With it next to q, b followed q low while clkb was high and its rise at the edge kicked a floating y up through the gate.
Nmp8 b y vdd vdd pmos_lvt l=20n nfin=2
Nmp9 q clkb b vdd pmos_lvt l=20n nfin=2

* Hold q while clkb is high
* Minimum inverter, it only drives the keepers
Nmpk qb q vdd vdd pmos_lvt l=20n nfin=1
Nmnk qb q vss vss nmos_lvt l=20n nfin=1
* Long high-threshold feedback, it only has to beat leakage and must lose clearly to the output stage
Nmpw q qb vdd vdd pmos_rvt l=200n nfin=1
Nmnw q qb vss vss nmos_rvt l=200n nfin=1

* Hold y while clkb is low
* A floating y would flip by leakage within the clock phase at 125 C. A low y is held from q. A high y is held by pinning x low, because a keeper from q would be on with the old state at the clock edge and could charge y before q changes.
Nmny y q vss vss nmos_rvt l=200n nfin=1
* Same strength as the input pull-up, so x stays low enough to keep the evaluate device on
Nmnx x y vss vss nmos_lvt l=20n nfin=1

* Wire load
Cwx1 x1 vss {0.15f*wire_scale}
Cwx x vss {0.15f*wire_scale}
Cwy y vss {0.15f*wire_scale}
Cwb b vss {0.15f*wire_scale}
Cwq q vss {0.15f*wire_scale}
Cwqb qb vss {0.15f*wire_scale}
.ends

.subckt phase_sampler vdd vss clk p0 p1 p2 s0 s1 s2

* Isolate the ring phases
* Fixed size, the ring balances its phases against this load
Nmpi0 d0 p0 vdd vdd pmos_lvt l=20n nfin=2
Nmni0 d0 p0 vss vss nmos_lvt l=20n nfin=1
Nmpi1 d1 p1 vdd vdd pmos_lvt l=20n nfin=2
Nmni1 d1 p1 vss vss nmos_lvt l=20n nfin=1
Nmpi2 d2 p2 vdd vdd pmos_lvt l=20n nfin=2
Nmni2 d2 p2 vss vss nmos_lvt l=20n nfin=1

* Invert the clock
* Two fins each, the same load the delay line was designed for, enough for the twelve clock gates
Nmpk clkb clk vdd vdd pmos_lvt l=20n nfin=2
Nmnk clkb clk vss vss nmos_lvt l=20n nfin=2

* Share the evaluate switch
* Two fins for each flop. Note that top sags while clkb is high and must recharge at the edge.
Nmpe top clkb vdd vdd pmos_lvt l=20n nfin=6

* Sample the phases
Xf0 vdd vss d0 clkb top s0 phase_sampler_flop
Xf1 vdd vss d1 clkb top s1 phase_sampler_flop
Xf2 vdd vss d2 clkb top s2 phase_sampler_flop

* Wire load
Cwd0 d0 vss {0.15f*wire_scale}
Cwd1 d1 vss {0.15f*wire_scale}
Cwd2 d2 vss {0.15f*wire_scale}
Cwclkb clkb vss {0.15f*wire_scale}
Cwtop top vss {0.15f*wire_scale}
.ends
