* Loop filter
.subckt loop_filter vctrl vss vdd zeta0 zeta1 vc_preset vref

* Invert the code bits
* Minimum inverters, because the codes are static
Nmn1 zeta0_b zeta0 vss vss nmos_lvt l=20n nfin=1
Nmp1 zeta0_b zeta0 vdd vdd pmos_lvt l=20n nfin=1
Nmn3 zeta1_b zeta1 vss vss nmos_lvt l=20n nfin=1
Nmp3 zeta1_b zeta1 vdd vdd pmos_lvt l=20n nfin=1
Nmn5 preset_b vc_preset vss vss nmos_lvt l=20n nfin=1
Nmp5 preset_b vc_preset vdd vdd pmos_lvt l=20n nfin=1

* Restore the true bits
* Four fins drive the 80-fin switch gates in a few tens of ps
Nmn2 zeta0_t zeta0_b vss vss nmos_lvt l=20n nfin=4
Nmp2 zeta0_t zeta0_b vdd vdd pmos_lvt l=20n nfin=4
Nmn4 zeta1_t zeta1_b vss vss nmos_lvt l=20n nfin=4
Nmp4 zeta1_t zeta1_b vdd vdd pmos_lvt l=20n nfin=4
* Minimum size, because the preset switch gates are small
Nmn6 preset_t preset_b vss vss nmos_lvt l=20n nfin=1
Nmp6 preset_t preset_b vdd vdd pmos_lvt l=20n nfin=1

* Damping resistor string
* Each value carries the typical switch resistance (about 100 Ohm) so that the
* codes land on 3, 4, 5 and 6 kOhm with the closed switches included.
Rbase vctrl node_a {2800*res_scale}
Rseg0 node_a node_b {1100*res_scale}
Rseg1 node_b node_c {2100*res_scale}

* Shunt switches, closed while their bit is low
* 80 fins hold the on-resistance near 100 Ohm over the control window. The
* channel carries no DC voltage, so lvt costs no channel leakage. Gate edge
* leakage of the open switches grows with fin count and sets the upper size.
Nsw0n node_a zeta0_b node_b vss nmos_lvt l=20n nfin=80
Nsw0p node_a zeta0_t node_b vdd pmos_lvt l=20n nfin=80
Nsw1n node_b zeta1_b node_c vss nmos_lvt l=20n nfin=80
Nsw1p node_b zeta1_t node_c vdd pmos_lvt l=20n nfin=80

* Integrating and ripple capacitors
* C3 is C/11 for a pole-to-zero ratio of 12
Cmain node_c vss {17p*cap_scale}
Cripple vctrl vss {1.545p*cap_scale}

* Preset switch to vref
* Long rvt devices hold the off leakage down, because up to 0.2 V sits across
* them. Their 12 to 19 kOhm is small against the 50 kOhm vref source.
Nprn vctrl preset_t vref vss nmos_rvt l=40n nfin=2
Nprp vctrl preset_b vref vdd pmos_rvt l=40n nfin=2

* Wire load
Cw1 zeta0_b vss {0.15f*wire_scale}
Cw2 zeta0_t vss {0.15f*wire_scale}
Cw3 zeta1_b vss {0.15f*wire_scale}
Cw4 zeta1_t vss {0.15f*wire_scale}
Cw5 preset_b vss {0.15f*wire_scale}
Cw6 preset_t vss {0.15f*wire_scale}
Cw7 node_a vss {0.15f*wire_scale}
Cw8 node_b vss {0.15f*wire_scale}
Cw9 node_c vss {0.15f*wire_scale}
.ends
