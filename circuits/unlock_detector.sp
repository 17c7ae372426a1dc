* Unlock detector

* Static master-slave flop, rising edge. The data input passes two slow
* inverters first, so the flop still sees the old level when up or dn rises
* one PFD clock-to-output delay after the same clock edge.
.subckt unlock_detector_flop vdd vss clk d q
* data delay, minimum fins to keep the load on up and dn small
Nmp1 d1 d vdd vdd pmos_lvt l=20n nfin=1
Nmn1 d1 d vss vss nmos_lvt l=20n nfin=1
* long channels add hold margin against the PFD output edge
Nmp2 d2 d1 vdd vdd pmos_lvt l=40n nfin=1
Nmn2 d2 d1 vss vss nmos_lvt l=40n nfin=1

* Buffer the clock locally
* minimum fins, the clock nets carry only four gates each
Nmp3 clkb clk vdd vdd pmos_lvt l=20n nfin=1
Nmn3 clkb clk vss vss nmos_lvt l=20n nfin=1
Nmp4 clki clkb vdd vdd pmos_lvt l=20n nfin=1
Nmn4 clki clkb vss vss nmos_lvt l=20n nfin=1

* Master, transparent while clk is low
* pass gate and inverters at one fin, speed is not needed at 250 MHz
Nmn5 m1 clkb d2 vss nmos_lvt l=20n nfin=1
Nmp5 m1 clki d2 vdd pmos_lvt l=20n nfin=1
Nmp6 m2 m1 vdd vdd pmos_lvt l=20n nfin=1
Nmn6 m2 m1 vss vss nmos_lvt l=20n nfin=1
* feedback at 40 nm length so the pass gate overrides it easily
Nmp7 m3 m2 vdd vdd pmos_lvt l=40n nfin=1
Nmn7 m3 m2 vss vss nmos_lvt l=40n nfin=1
Nmn8 m1 clki m3 vss nmos_lvt l=20n nfin=1
Nmp8 m1 clkb m3 vdd pmos_lvt l=20n nfin=1

* Slave, transparent while clk is high
* same sizes as the master
Nmn9 s1 clki m2 vss nmos_lvt l=20n nfin=1
Nmp9 s1 clkb m2 vdd pmos_lvt l=20n nfin=1
Nmp10 s3 q vdd vdd pmos_lvt l=40n nfin=1
Nmn10 s3 q vss vss nmos_lvt l=40n nfin=1
Nmn11 s1 clkb s3 vss nmos_lvt l=20n nfin=1
Nmp11 s1 clki s3 vdd pmos_lvt l=20n nfin=1
* output at two fins, it drives a logic input and a wire
Nmp12 q s1 vdd vdd pmos_lvt l=20n nfin=2
Nmn12 q s1 vss vss nmos_lvt l=20n nfin=2

* wire load, one per net
Cd1 d1 vss {0.15f*wire_scale}
Cd2 d2 vss {0.15f*wire_scale}
Cclkb clkb vss {0.15f*wire_scale}
Cclki clki vss {0.15f*wire_scale}
Cm1 m1 vss {0.15f*wire_scale}
Cm2 m2 vss {0.15f*wire_scale}
Cm3 m3 vss {0.15f*wire_scale}
Cs1 s1 vss {0.15f*wire_scale}
Cs3 s3 vss {0.15f*wire_scale}
Cq q vss {0.15f*wire_scale}
.ends unlock_detector_flop

.subckt unlock_detector vdd vss ref fb up dn slip_ref slip_fb
* Sample up at ref and dn at fb
Xref vdd vss ref up slip_ref unlock_detector_flop
Xfb vdd vss fb dn slip_fb unlock_detector_flop
.ends unlock_detector
