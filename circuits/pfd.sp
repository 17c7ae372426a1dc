* Phase-frequency detector

* Dynamic set-reset flop with its data tied high. x precharges while clk
* is low, y falls at the rising clk edge and rises again on rst.
.subckt pfd_flop vdd vss clk rst y
* precharge stack at two fins, light load on the clock input
Nmp1 a rst vdd vdd pmos_lvt l=20n nfin=2
Nmp2 x clk a vdd pmos_lvt l=20n nfin=2
* reset pull-down at two fins, x carries only two gates
Nmn1 x rst vss vss nmos_lvt l=20n nfin=2
* evaluate stage at three fins to keep clock-to-output short
Nmp3 y x vdd vdd pmos_lvt l=20n nfin=3
Nmn2 y clk k vss nmos_lvt l=20n nfin=3
Nmn3 k x vss vss nmos_lvt l=20n nfin=3

* Hold y low through the low half of a long clk cycle. The keeper is weak
* so that the reset pull-up wins it easily.
* weak keeper inverter, minimum fins
Nmp4 q y vdd vdd pmos_lvt l=20n nfin=1
Nmn4 q y vss vss nmos_lvt l=20n nfin=1
* keeper at one fin and 40 nm, far weaker than the three-fin reset pull-up
Nmn5 y q vss vss nmos_lvt l=40n nfin=1

* wire load, one per net
Cx x vss {0.15f*wire_scale}
Ca a vss {0.15f*wire_scale}
Ck k vss {0.15f*wire_scale}
Cy y vss {0.15f*wire_scale}
Cq q vss {0.15f*wire_scale}
.ends pfd_flop

* Output pair from the active-low state y. The true side passes an always-on
* transmission gate in place of the first inverter of the complement side, so
* both outputs cross at the same time.
.subckt pfd_driver vdd vss y out outb
* pass gate at one fin matches the two-fin inverter delay
Nmn1 yd vdd y vss nmos_slvt l=20n nfin=1
Nmp1 yd vss y vdd pmos_slvt l=20n nfin=1
* first complement stage at two fins, same load as the pass gate
Nmp2 yn y vdd vdd pmos_slvt l=20n nfin=2
Nmn2 yn y vss vss nmos_slvt l=20n nfin=2
* output stages at four fins, each drives an eight-fin pump switch pair
Nmp3 out yd vdd vdd pmos_slvt l=20n nfin=4
Nmn3 out yd vss vss nmos_slvt l=20n nfin=4
Nmp4 outb yn vdd vdd pmos_slvt l=20n nfin=4
Nmn4 outb yn vss vss nmos_slvt l=20n nfin=4

* wire load, one per net
Cyd yd vss {0.15f*wire_scale}
Cyn yn vss {0.15f*wire_scale}
Cout out vss {0.15f*wire_scale}
Coutb outb vss {0.15f*wire_scale}
.ends pfd_driver

.subckt pfd vdd vss ref fb up upb dn dnb
Xup vdd vss ref rst yup pfd_flop
Xdn vdd vss fb rst ydn pfd_flop

* Detect both set
* NOR of the active-low states, two fins each
Nmp1 na yup vdd vdd pmos_slvt l=20n nfin=2
Nmp2 both ydn na vdd pmos_slvt l=20n nfin=2
Nmn1 both yup vss vss nmos_slvt l=20n nfin=2
Nmn2 both ydn vss vss nmos_slvt l=20n nfin=2

* Delay the reset
* Five stages set the reset pulse near 31 ps at ff, so that neither output has
* a dead zone. The NOR, the delay and the output drivers are SLVT, whose delay
* spreads less from ff to ss than LVT, and the pulse at ss still ends near
* 54 ps because no gate delay spreads less than the 1.67 that 30 to 50 ps
* allows. The flops stay LVT. Their x node floats low while clk is high after
* a reset, and SLVT leakage at 125 C pulled it up and set a flop with no edge.
* first stages at two and three fins, sized with the count to put ff near 31 ps
Nmp3 d1 both vdd vdd pmos_slvt l=20n nfin=2
Nmn3 d1 both vss vss nmos_slvt l=20n nfin=2
Nmp4 d2 d1 vdd vdd pmos_slvt l=20n nfin=3
Nmn4 d2 d1 vss vss nmos_slvt l=20n nfin=3
Nmp5 d3 d2 vdd vdd pmos_slvt l=20n nfin=3
Nmn5 d3 d2 vss vss nmos_slvt l=20n nfin=3
* three-fin stages, so the last one sees a sharp edge
Nmp6 d4 d3 vdd vdd pmos_slvt l=20n nfin=3
Nmn6 d4 d3 vss vss nmos_slvt l=20n nfin=3
Nmp7 d5 d4 vdd vdd pmos_slvt l=20n nfin=3
Nmn7 d5 d4 vss vss nmos_slvt l=20n nfin=3
* last stage at three fins, it drives the reset gates of both flops
Nmp8 rst d5 vdd vdd pmos_slvt l=20n nfin=3
Nmn8 rst d5 vss vss nmos_slvt l=20n nfin=3

* Drive the pump switches
Xupout vdd vss yup up upb pfd_driver
Xdnout vdd vss ydn dn dnb pfd_driver

* wire load, one per net
Cna na vss {0.15f*wire_scale}
Cboth both vss {0.15f*wire_scale}
Cd1 d1 vss {0.15f*wire_scale}
Cd2 d2 vss {0.15f*wire_scale}
Cd3 d3 vss {0.15f*wire_scale}
Cd4 d4 vss {0.15f*wire_scale}
Cd5 d5 vss {0.15f*wire_scale}
Crst rst vss {0.15f*wire_scale}
.ends pfd
