* Control voltage comparator

.subckt vc_comparator vdd vss clk vctrl vref vc_high

* Buffer the clock
* Small first inverter keeps the load on the reference clock low
Nmclk1n clkb clk vss vss nmos_lvt l=20n nfin=2
Nmclk1p clkb clk vdd vdd pmos_lvt l=20n nfin=2
* Second inverter drives the tail and four reset gates
Nmclk2n clki clkb vss vss nmos_lvt l=20n nfin=4
Nmclk2p clki clkb vdd vdd pmos_lvt l=20n nfin=4

* Tail switch
* Four fins pull the source node down well inside the first 30 ps
Nmtail tail clki vss vss nmos_lvt l=20n nfin=4

* Input pair
* Two fins at 40n keep the gate charge that kicks back into vctrl and vref small
Nminp xp vctrl tail vss nmos_lvt l=40n nfin=2
Nminn xn vref tail vss nmos_lvt l=40n nfin=2

* Regenerative latch
* Cross pair at two fins regenerates fast at 0.665 V and 125 C
Nmlatnp op on xp vss nmos_lvt l=20n nfin=2
Nmlatnn on op xn vss nmos_lvt l=20n nfin=2
Nmlatpp op on vdd vdd pmos_lvt l=20n nfin=2
Nmlatpn on op vdd vdd pmos_lvt l=20n nfin=2

* Reset switches
* Single fins precharge every internal node to vdd within the low half of the clock
Nmrstop op clki vdd vdd pmos_lvt l=20n nfin=1
Nmrston on clki vdd vdd pmos_lvt l=20n nfin=1
Nmrstxp xp clki vdd vdd pmos_lvt l=20n nfin=1
Nmrstxn xn clki vdd vdd pmos_lvt l=20n nfin=1

* Buffer the latch outputs
* Single-fin inverters give op and on the same load whatever the held state, which
* removes the memory that a set-reset latch on those nodes would add.
Nmbufpn sp op vss vss nmos_lvt l=20n nfin=1
Nmbufpp sp op vdd vdd pmos_lvt l=20n nfin=1
Nmbufnn sn on vss vss nmos_lvt l=20n nfin=1
Nmbufnp sn on vdd vdd pmos_lvt l=20n nfin=1

* Hold the decision for the cycle
* NOR set-reset latch at single fins, fast enough for a 2 ns half cycle
Nmsra1 q sn vss vss nmos_lvt l=20n nfin=1
Nmsra2 q qb vss vss nmos_lvt l=20n nfin=1
Nmsra3 sra sn vdd vdd pmos_lvt l=20n nfin=1
Nmsra4 q qb sra vdd pmos_lvt l=20n nfin=1
Nmsrb1 qb sp vss vss nmos_lvt l=20n nfin=1
Nmsrb2 qb q vss vss nmos_lvt l=20n nfin=1
Nmsrb3 srb sp vdd vdd pmos_lvt l=20n nfin=1
Nmsrb4 qb q srb vdd pmos_lvt l=20n nfin=1

* Drive the output
* Two fins drive a logic input and its wire, the dummy on qb keeps the latch balanced
Nmoutn vc_highb q vss vss nmos_lvt l=20n nfin=2
Nmoutp vc_highb q vdd vdd pmos_lvt l=20n nfin=2
Nmout2n vc_high vc_highb vss vss nmos_lvt l=20n nfin=2
Nmout2p vc_high vc_highb vdd vdd pmos_lvt l=20n nfin=2
Nmdumn qd qb vss vss nmos_lvt l=20n nfin=2
Nmdump qd qb vdd vdd pmos_lvt l=20n nfin=2

* Wire load
Cwclkb clkb vss {0.15f*wire_scale}
Cwclki clki vss {0.15f*wire_scale}
Cwtail tail vss {0.15f*wire_scale}
Cwxp xp vss {0.15f*wire_scale}
Cwxn xn vss {0.15f*wire_scale}
Cwop op vss {0.15f*wire_scale}
Cwon on vss {0.15f*wire_scale}
Cwsra sra vss {0.15f*wire_scale}
Cwsrb srb vss {0.15f*wire_scale}
Cwsp sp vss {0.15f*wire_scale}
Cwsn sn vss {0.15f*wire_scale}
Cwhb vc_highb vss {0.15f*wire_scale}
Cwq q vss {0.15f*wire_scale}
Cwqb qb vss {0.15f*wire_scale}
Cwqd qd vss {0.15f*wire_scale}
Cwout vc_high vss {0.15f*wire_scale}

.ends vc_comparator
