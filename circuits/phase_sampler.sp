* Ring phase sampler

* Static master-slave flop, output equal to the complement of d at the rising edge
.subckt phase_sampler_flop vdd vss d ck ckb q

* Master latch, transparent while ck is low
* Minimum transmission gates, the data node only drives one inverter
Nmpm d ck m vdd pmos_lvt l=20n nfin=1
Nmnm d ckb m vss nmos_lvt l=20n nfin=1
* Minimum latch inverters, they only drive the gates around the loop
Nmpa mb m vdd vdd pmos_lvt l=20n nfin=1
Nmna mb m vss vss nmos_lvt l=20n nfin=1
Nmpb mf mb vdd vdd pmos_lvt l=20n nfin=1
Nmnb mf mb vss vss nmos_lvt l=20n nfin=1
* Minimum feedback gate, closed while ck is high
Nmpc mf ckb m vdd pmos_lvt l=20n nfin=1
Nmnc mf ck m vss nmos_lvt l=20n nfin=1

* Slave latch, transparent while ck is high
* Minimum transmission gates, same as the master
Nmps mb ckb sl vdd pmos_lvt l=20n nfin=1
Nmns mb ck sl vss nmos_lvt l=20n nfin=1
* Minimum latch inverters
Nmpd sb sl vdd vdd pmos_lvt l=20n nfin=1
Nmnd sb sl vss vss nmos_lvt l=20n nfin=1
Nmpe sf sb vdd vdd pmos_lvt l=20n nfin=1
Nmne sf sb vss vss nmos_lvt l=20n nfin=1
* Minimum feedback gate, closed while ck is low
Nmpf sf ck sl vdd pmos_lvt l=20n nfin=1
Nmnf sf ckb sl vss nmos_lvt l=20n nfin=1

* Output inverter
* Two fins for the 1 fF logic load and its routing
Nmpq q sb vdd vdd pmos_lvt l=20n nfin=2
Nmnq q sb vss vss nmos_lvt l=20n nfin=2

* Wire load
Cwm m vss {0.15f*wire_scale}
Cwmb mb vss {0.15f*wire_scale}
Cwmf mf vss {0.15f*wire_scale}
Cwsl sl vss {0.15f*wire_scale}
Cwsb sb vss {0.15f*wire_scale}
Cwsf sf vss {0.15f*wire_scale}
Cwq q vss {0.15f*wire_scale}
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

* Buffer the clock
* Small input stage to keep the load on the delay line low
Nmpk0 ckn clk vdd vdd pmos_lvt l=20n nfin=2
Nmnk0 ckn clk vss vss nmos_lvt l=20n nfin=2
* Four fins for the twelve clock gates of the three flops
Nmpk1 ck ckn vdd vdd pmos_lvt l=20n nfin=4
Nmnk1 ck ckn vss vss nmos_lvt l=20n nfin=4
Nmpk2 ckb ck vdd vdd pmos_lvt l=20n nfin=4
Nmnk2 ckb ck vss vss nmos_lvt l=20n nfin=4

* Sample the phases
Xf0 vdd vss d0 ck ckb s0 phase_sampler_flop
Xf1 vdd vss d1 ck ckb s1 phase_sampler_flop
Xf2 vdd vss d2 ck ckb s2 phase_sampler_flop

* Wire load
Cwd0 d0 vss {0.15f*wire_scale}
Cwd1 d1 vss {0.15f*wire_scale}
Cwd2 d2 vss {0.15f*wire_scale}
Cwckn ckn vss {0.15f*wire_scale}
Cwck ck vss {0.15f*wire_scale}
Cwckb ckb vss {0.15f*wire_scale}
.ends
