* Ring oscillator
.subckt ring vdd vss vbn vbp p0 p1 p2

* Starved inverter stages
Xstage0 vdd vss p0 p1 vbn vbp ring_stage
Xstage1 vdd vss p1 p2 vbn vbp ring_stage
Xstage2 vdd vss p2 p0 vbn vbp ring_stage

* Balance p1 and p2 against the two buffer inputs on p0
Xdummy1 vdd vss p1 ring_dummy
Xdummy2 vdd vss p2 ring_dummy

* Wire load
Cwire0 p0 vss {0.15f*wire_scale}
Cwire1 p1 vss {0.15f*wire_scale}
Cwire2 p2 vss {0.15f*wire_scale}
.ends

.subckt ring_stage vdd vss in out vbn vbp
* Starving devices mirror the V-to-I output at 40/3 times its diodes (24n/36p)
Nmp_starve top vbp vdd vdd pmos_lvt l=40n nfin=480
Nmn_starve bottom vbn vss vss nmos_lvt l=40n nfin=320

* Inverter strong enough to leave the starving devices in control up to 2 mA
Nmp_inv out in top vdd pmos_lvt l=20n nfin=240
Nmn_inv out in bottom vss nmos_lvt l=20n nfin=192

* Phase load of drain capacitance on devices held off
* Device capacitance does not follow cap_scale. The ring current goes as 1/R, so a kit
* capacitor here made the frequency go as 1/(R*C), 2.25 to 1 over the passives alone.
* Drain loads spread less over the transistor corners than gate capacitors (1.25 to 1
* against 1.44 to 1 from ss to ff at a fixed current).
Nmn_load out vss vss vss nmos_lvt l=20n nfin=4000
Nmp_load out vdd vdd vdd pmos_lvt l=20n nfin=4000

* Wire load
Cwire_top top vss {0.15f*wire_scale}
Cwire_bottom bottom vss {0.15f*wire_scale}
.ends

.subckt ring_dummy vdd vss in
* Same size as a phase load inverter
Nmn out in vss vss nmos_lvt l=20n nfin=2
Nmp out in vdd vdd pmos_lvt l=20n nfin=3

* Wire load
Cwire out vss {0.15f*wire_scale}
.ends
