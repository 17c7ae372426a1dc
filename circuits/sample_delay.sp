* Sample delay line

.subckt sample_delay vdd vss in dly0 dly1 dly2 dly3 dly4 out
* Load unit, about 4.6 ps a step at tt over both loaded nodes. At ff the
* steps are the shortest (about 2.9 ps), and 31 of them must still span more
* than one 83 ps state at 2 GHz.
.param cunit=0.29f
* Fixed parasitic on every load node (wire, hold drain), taken off each load capacitor unscaled so the bits stay binary at every corner
.param cfix=0.154f
* Series resistor and fixed load of each loaded stage
.param rline=7k cbase=2f

* Buffer the reference
* Small input stage to keep the load on the reference driver low
Nmpin inb in vdd vdd pmos_lvt l=20n nfin=2
Nmnin inb in vss vss nmos_lvt l=20n nfin=2

* First loaded stage
* Four fins so the series resistor, which tracks res_scale, sets most of the step and the spread from ss to ff stays near two
Nmpd1 drive1 inb vdd vdd pmos_lvt l=20n nfin=4
Nmnd1 drive1 inb vss vss nmos_lvt l=20n nfin=4
Rline1 drive1 line1 {rline*res_scale}
* Fixed load keeps the edge slow, so every bit is seen in the same proportion
Cbase1 line1 vss {cbase*cap_scale}

* Switch the binary loads on the first node
* Switch fins follow the bit weight, so every bit has the same switch RC. NMOS switches because the loaded node rises on the timed edge and each load starts from ground.
Nmsw1b0 line1 dly0 load1b0 vss nmos_lvt l=20n nfin=1
Nmsw1b1 line1 dly1 load1b1 vss nmos_lvt l=20n nfin=2
Nmsw1b2 line1 dly2 load1b2 vss nmos_lvt l=20n nfin=4
Nmsw1b3 line1 dly3 load1b3 vss nmos_lvt l=20n nfin=8
Nmsw1b4 line1 dly4 load1b4 vss nmos_lvt l=20n nfin=16
* Hold idle loads at vdd, minimum size because they only set the DC level
Nmhd1b0 load1b0 dly0 vdd vdd pmos_lvt l=20n nfin=1
Nmhd1b1 load1b1 dly1 vdd vdd pmos_lvt l=20n nfin=1
Nmhd1b2 load1b2 dly2 vdd vdd pmos_lvt l=20n nfin=1
Nmhd1b3 load1b3 dly3 vdd vdd pmos_lvt l=20n nfin=1
Nmhd1b4 load1b4 dly4 vdd vdd pmos_lvt l=20n nfin=1
* Binary loads, unit weight less the fixed parasitic
Cld1b0 load1b0 vss {cunit*cap_scale-cfix}
Cld1b1 load1b1 vss {2*cunit*cap_scale-cfix}
Cld1b2 load1b2 vss {4*cunit*cap_scale-cfix}
Cld1b3 load1b3 vss {8*cunit*cap_scale-cfix}
Cld1b4 load1b4 vss {16*cunit*cap_scale-cfix}

* Restore the edge between the loaded nodes
* Two fins to keep the load on the first node light
Nmprs line1b line1 vdd vdd pmos_lvt l=20n nfin=2
Nmnrs line1b line1 vss vss nmos_lvt l=20n nfin=2

* Second loaded stage, same as the first
* Four fins, same reason as the first stage
Nmpd2 drive2 line1b vdd vdd pmos_lvt l=20n nfin=4
Nmnd2 drive2 line1b vss vss nmos_lvt l=20n nfin=4
Rline2 drive2 line2 {rline*res_scale}
* Fixed load, same as the first stage
Cbase2 line2 vss {cbase*cap_scale}

* Switch the binary loads on the second node
* Sized as on the first node
Nmsw2b0 line2 dly0 load2b0 vss nmos_lvt l=20n nfin=1
Nmsw2b1 line2 dly1 load2b1 vss nmos_lvt l=20n nfin=2
Nmsw2b2 line2 dly2 load2b2 vss nmos_lvt l=20n nfin=4
Nmsw2b3 line2 dly3 load2b3 vss nmos_lvt l=20n nfin=8
Nmsw2b4 line2 dly4 load2b4 vss nmos_lvt l=20n nfin=16
* Hold idle loads at vdd, minimum size
Nmhd2b0 load2b0 dly0 vdd vdd pmos_lvt l=20n nfin=1
Nmhd2b1 load2b1 dly1 vdd vdd pmos_lvt l=20n nfin=1
Nmhd2b2 load2b2 dly2 vdd vdd pmos_lvt l=20n nfin=1
Nmhd2b3 load2b3 dly3 vdd vdd pmos_lvt l=20n nfin=1
Nmhd2b4 load2b4 dly4 vdd vdd pmos_lvt l=20n nfin=1
* Binary loads, as on the first node
Cld2b0 load2b0 vss {cunit*cap_scale-cfix}
Cld2b1 load2b1 vss {2*cunit*cap_scale-cfix}
Cld2b2 load2b2 vss {4*cunit*cap_scale-cfix}
Cld2b3 load2b3 vss {8*cunit*cap_scale-cfix}
Cld2b4 load2b4 vss {16*cunit*cap_scale-cfix}

* Drive the sampler clock
* Two fins each, enough for the two-fin clock input of the sampler
Nmpob outb line2 vdd vdd pmos_lvt l=20n nfin=2
Nmnob outb line2 vss vss nmos_lvt l=20n nfin=2
Nmpo out outb vdd vdd pmos_lvt l=20n nfin=2
Nmno out outb vss vss nmos_lvt l=20n nfin=2

* Wire load
Cwinb inb vss {0.15f*wire_scale}
Cwdrive1 drive1 vss {0.15f*wire_scale}
Cwline1 line1 vss {0.15f*wire_scale}
Cwline1b line1b vss {0.15f*wire_scale}
Cwdrive2 drive2 vss {0.15f*wire_scale}
Cwline2 line2 vss {0.15f*wire_scale}
Cwoutb outb vss {0.15f*wire_scale}
Cwout out vss {0.15f*wire_scale}
Cwload1b0 load1b0 vss {0.15f*wire_scale}
Cwload1b1 load1b1 vss {0.15f*wire_scale}
Cwload1b2 load1b2 vss {0.15f*wire_scale}
Cwload1b3 load1b3 vss {0.15f*wire_scale}
Cwload1b4 load1b4 vss {0.15f*wire_scale}
Cwload2b0 load2b0 vss {0.15f*wire_scale}
Cwload2b1 load2b1 vss {0.15f*wire_scale}
Cwload2b2 load2b2 vss {0.15f*wire_scale}
Cwload2b3 load2b3 vss {0.15f*wire_scale}
Cwload2b4 load2b4 vss {0.15f*wire_scale}
.ends
