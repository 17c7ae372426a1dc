* Control voltage comparator

.subckt vc_comparator vdd vss clk vctrl vref trim0 trim1 trim2 trim3 trim4 vc_high
* Base load of each integrating node and trim unit of each bank. The xn bank
* has the smaller unit because a trip below vref takes less input than the
* same load ratio above it. cbasen - cbasep = 16*(cunitp - cunitn), so code
* 16 leaves both nodes equally loaded.
.param cbasep=10f cbasen=16.72f cunitp=0.74f cunitn=0.32f
* Fixed parasitic of a trim cell (wire, switch and hold drains), taken off each trim capacitor unscaled
.param cfix=0.154f

* Buffer the clock
* Small first inverter keeps the load on the reference clock low
Nmclk1n clkb clk vss vss nmos_lvt l=20n nfin=2
Nmclk1p clkb clk vdd vdd pmos_lvt l=20n nfin=2
* Second inverter drives the tail and four reset gates
Nmclk2n clki clkb vss vss nmos_lvt l=20n nfin=4
Nmclk2p clki clkb vdd vdd pmos_lvt l=20n nfin=4

* Tail switch
* Eight fins pull the source node down well inside the first 30 ps with the wider pair
Nmtail tail clki vss vss nmos_lvt l=20n nfin=8

* Input pair
* SLVT at 40n runs in strong inversion at vdd/2, so the trim's reach in volts
* follows the load ratio with little change from -40 to 125 C. Four fins
* discharge the loaded nodes within about 0.5 ns at ss.
Nminp xp vctrl tail vss nmos_slvt l=40n nfin=4
Nminn xn vref tail vss nmos_slvt l=40n nfin=4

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

* Base load
Cbasep xp vss {cbasep*cap_scale}
Cbasen xn vss {cbasen*cap_scale}

* Complement the trim code
* Single fins, they only drive switch and hold gates
Nmtrim0n trim0b trim0 vss vss nmos_lvt l=20n nfin=1
Nmtrim0p trim0b trim0 vdd vdd pmos_lvt l=20n nfin=1
Nmtrim1n trim1b trim1 vss vss nmos_lvt l=20n nfin=1
Nmtrim1p trim1b trim1 vdd vdd pmos_lvt l=20n nfin=1
Nmtrim2n trim2b trim2 vss vss nmos_lvt l=20n nfin=1
Nmtrim2p trim2b trim2 vdd vdd pmos_lvt l=20n nfin=1
Nmtrim3n trim3b trim3 vss vss nmos_lvt l=20n nfin=1
Nmtrim3p trim3b trim3 vdd vdd pmos_lvt l=20n nfin=1
Nmtrim4n trim4b trim4 vss vss nmos_lvt l=20n nfin=1
Nmtrim4p trim4b trim4 vdd vdd pmos_lvt l=20n nfin=1

* Trim bank on xn, a set bit adds its load
* PMOS switches because xn starts every decision at vdd. Fins follow the bit
* weight, so every bit sees the same switch RC.
Nmswn0 xn trim0b celln0 vdd pmos_lvt l=20n nfin=1
Nmswn1 xn trim1b celln1 vdd pmos_lvt l=20n nfin=2
Nmswn2 xn trim2b celln2 vdd pmos_lvt l=20n nfin=4
Nmswn3 xn trim3b celln3 vdd pmos_lvt l=20n nfin=8
Nmswn4 xn trim4b celln4 vdd pmos_lvt l=20n nfin=16
* Hold idle cells at vdd, so a cell switched in starts at the precharge level
Nmhdn0 celln0 trim0 vdd vdd pmos_lvt l=20n nfin=1
Nmhdn1 celln1 trim1 vdd vdd pmos_lvt l=20n nfin=1
Nmhdn2 celln2 trim2 vdd vdd pmos_lvt l=20n nfin=1
Nmhdn3 celln3 trim3 vdd vdd pmos_lvt l=20n nfin=1
Nmhdn4 celln4 trim4 vdd vdd pmos_lvt l=20n nfin=1
Ctrimn0 celln0 vss {cunitn*cap_scale-cfix}
Ctrimn1 celln1 vss {2*cunitn*cap_scale-cfix}
Ctrimn2 celln2 vss {4*cunitn*cap_scale-cfix}
Ctrimn3 celln3 vss {8*cunitn*cap_scale-cfix}
Ctrimn4 celln4 vss {16*cunitn*cap_scale-cfix}

* Trim bank on xp, a cleared bit adds its load
* Switches and holds sized as on xn
Nmswp0 xp trim0 cellp0 vdd pmos_lvt l=20n nfin=1
Nmswp1 xp trim1 cellp1 vdd pmos_lvt l=20n nfin=2
Nmswp2 xp trim2 cellp2 vdd pmos_lvt l=20n nfin=4
Nmswp3 xp trim3 cellp3 vdd pmos_lvt l=20n nfin=8
Nmswp4 xp trim4 cellp4 vdd pmos_lvt l=20n nfin=16
Nmhdp0 cellp0 trim0b vdd vdd pmos_lvt l=20n nfin=1
Nmhdp1 cellp1 trim1b vdd vdd pmos_lvt l=20n nfin=1
Nmhdp2 cellp2 trim2b vdd vdd pmos_lvt l=20n nfin=1
Nmhdp3 cellp3 trim3b vdd vdd pmos_lvt l=20n nfin=1
Nmhdp4 cellp4 trim4b vdd vdd pmos_lvt l=20n nfin=1
Ctrimp0 cellp0 vss {cunitp*cap_scale-cfix}
Ctrimp1 cellp1 vss {2*cunitp*cap_scale-cfix}
Ctrimp2 cellp2 vss {4*cunitp*cap_scale-cfix}
Ctrimp3 cellp3 vss {8*cunitp*cap_scale-cfix}
Ctrimp4 cellp4 vss {16*cunitp*cap_scale-cfix}

* Balance the banks at code 16
* One more unit on xp, always switched in, because the xp bank holds 15 units at code 16
Nmswpf xp vss cellpf vdd pmos_lvt l=20n nfin=1
Ctrimpf cellpf vss {cunitp*cap_scale-cfix}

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
Cwtrim0b trim0b vss {0.15f*wire_scale}
Cwtrim1b trim1b vss {0.15f*wire_scale}
Cwtrim2b trim2b vss {0.15f*wire_scale}
Cwtrim3b trim3b vss {0.15f*wire_scale}
Cwtrim4b trim4b vss {0.15f*wire_scale}
Cwcelln0 celln0 vss {0.15f*wire_scale}
Cwcelln1 celln1 vss {0.15f*wire_scale}
Cwcelln2 celln2 vss {0.15f*wire_scale}
Cwcelln3 celln3 vss {0.15f*wire_scale}
Cwcelln4 celln4 vss {0.15f*wire_scale}
Cwcellp0 cellp0 vss {0.15f*wire_scale}
Cwcellp1 cellp1 vss {0.15f*wire_scale}
Cwcellp2 cellp2 vss {0.15f*wire_scale}
Cwcellp3 cellp3 vss {0.15f*wire_scale}
Cwcellp4 cellp4 vss {0.15f*wire_scale}
Cwcellpf cellpf vss {0.15f*wire_scale}

.ends vc_comparator
