* Duty corrector
.subckt duty_corrector vdd vss in out

* Skew stage
* A rising vc strengthens the pull-down and starves the pull-up, so b spends less time high
* and out more. The pull-up's starving device is four times the pull-down's, which raises vc to
* about 0.4 V, where the integrating amplifier's output stays in saturation.
Nmp_starve pmid vc vdd vdd pmos_lvt l=20n nfin=4
Nmp_skew b in pmid vdd pmos_lvt l=20n nfin=2
Nmn_skew b in nmid vss nmos_lvt l=20n nfin=2
Nmn_starve nmid vc vss vss nmos_lvt l=20n nfin=1

* Restore the edges
* Two stages, so the edges of c no longer depend on the slope at b that vc sets
Nmn_d d b vss vss nmos_lvt l=20n nfin=2
Nmp_d d b vdd vdd pmos_lvt l=20n nfin=3
Nmn_c c d vss vss nmos_lvt l=20n nfin=2
Nmp_c c d vdd vdd pmos_lvt l=20n nfin=3

* Drive the tile gate
Nmn_out out c vss vss nmos_lvt l=20n nfin=4
Nmp_out out c vdd vdd pmos_lvt l=20n nfin=6

* Average out and its complement
* Two equal RC sections on each side, so the clock ripple at the amplifier stays a few mV
Rout1 out avg_out1 {20k*res_scale}
Cout1 avg_out1 vss {25f*cap_scale}
Rout2 avg_out1 avg_out {20k*res_scale}
Cout2 avg_out vss {25f*cap_scale}
Rc1 c avg_c1 {20k*res_scale}
Cc1 avg_c1 vss {25f*cap_scale}
Rc2 avg_c1 avg_c {20k*res_scale}
Cc2 avg_c vss {25f*cap_scale}

* Sense amplifier
* Each side is 32 separate devices, because one device carries the whole 15 mV threshold spread
* and 2 % of duty is only 28 mV between the two averages. Resistor loads add no spread of their own.
Nmn_sense_out1 load_out avg_out tail vss nmos_lvt l=40n nfin=1
Nmn_sense_out2 load_out avg_out tail vss nmos_lvt l=40n nfin=1
Nmn_sense_out3 load_out avg_out tail vss nmos_lvt l=40n nfin=1
Nmn_sense_out4 load_out avg_out tail vss nmos_lvt l=40n nfin=1
Nmn_sense_out5 load_out avg_out tail vss nmos_lvt l=40n nfin=1
Nmn_sense_out6 load_out avg_out tail vss nmos_lvt l=40n nfin=1
Nmn_sense_out7 load_out avg_out tail vss nmos_lvt l=40n nfin=1
Nmn_sense_out8 load_out avg_out tail vss nmos_lvt l=40n nfin=1
Nmn_sense_out9 load_out avg_out tail vss nmos_lvt l=40n nfin=1
Nmn_sense_out10 load_out avg_out tail vss nmos_lvt l=40n nfin=1
Nmn_sense_out11 load_out avg_out tail vss nmos_lvt l=40n nfin=1
Nmn_sense_out12 load_out avg_out tail vss nmos_lvt l=40n nfin=1
Nmn_sense_out13 load_out avg_out tail vss nmos_lvt l=40n nfin=1
Nmn_sense_out14 load_out avg_out tail vss nmos_lvt l=40n nfin=1
Nmn_sense_out15 load_out avg_out tail vss nmos_lvt l=40n nfin=1
Nmn_sense_out16 load_out avg_out tail vss nmos_lvt l=40n nfin=1
Nmn_sense_out17 load_out avg_out tail vss nmos_lvt l=40n nfin=1
Nmn_sense_out18 load_out avg_out tail vss nmos_lvt l=40n nfin=1
Nmn_sense_out19 load_out avg_out tail vss nmos_lvt l=40n nfin=1
Nmn_sense_out20 load_out avg_out tail vss nmos_lvt l=40n nfin=1
Nmn_sense_out21 load_out avg_out tail vss nmos_lvt l=40n nfin=1
Nmn_sense_out22 load_out avg_out tail vss nmos_lvt l=40n nfin=1
Nmn_sense_out23 load_out avg_out tail vss nmos_lvt l=40n nfin=1
Nmn_sense_out24 load_out avg_out tail vss nmos_lvt l=40n nfin=1
Nmn_sense_out25 load_out avg_out tail vss nmos_lvt l=40n nfin=1
Nmn_sense_out26 load_out avg_out tail vss nmos_lvt l=40n nfin=1
Nmn_sense_out27 load_out avg_out tail vss nmos_lvt l=40n nfin=1
Nmn_sense_out28 load_out avg_out tail vss nmos_lvt l=40n nfin=1
Nmn_sense_out29 load_out avg_out tail vss nmos_lvt l=40n nfin=1
Nmn_sense_out30 load_out avg_out tail vss nmos_lvt l=40n nfin=1
Nmn_sense_out31 load_out avg_out tail vss nmos_lvt l=40n nfin=1
Nmn_sense_out32 load_out avg_out tail vss nmos_lvt l=40n nfin=1
Nmn_sense_c1 load_c avg_c tail vss nmos_lvt l=40n nfin=1
Nmn_sense_c2 load_c avg_c tail vss nmos_lvt l=40n nfin=1
Nmn_sense_c3 load_c avg_c tail vss nmos_lvt l=40n nfin=1
Nmn_sense_c4 load_c avg_c tail vss nmos_lvt l=40n nfin=1
Nmn_sense_c5 load_c avg_c tail vss nmos_lvt l=40n nfin=1
Nmn_sense_c6 load_c avg_c tail vss nmos_lvt l=40n nfin=1
Nmn_sense_c7 load_c avg_c tail vss nmos_lvt l=40n nfin=1
Nmn_sense_c8 load_c avg_c tail vss nmos_lvt l=40n nfin=1
Nmn_sense_c9 load_c avg_c tail vss nmos_lvt l=40n nfin=1
Nmn_sense_c10 load_c avg_c tail vss nmos_lvt l=40n nfin=1
Nmn_sense_c11 load_c avg_c tail vss nmos_lvt l=40n nfin=1
Nmn_sense_c12 load_c avg_c tail vss nmos_lvt l=40n nfin=1
Nmn_sense_c13 load_c avg_c tail vss nmos_lvt l=40n nfin=1
Nmn_sense_c14 load_c avg_c tail vss nmos_lvt l=40n nfin=1
Nmn_sense_c15 load_c avg_c tail vss nmos_lvt l=40n nfin=1
Nmn_sense_c16 load_c avg_c tail vss nmos_lvt l=40n nfin=1
Nmn_sense_c17 load_c avg_c tail vss nmos_lvt l=40n nfin=1
Nmn_sense_c18 load_c avg_c tail vss nmos_lvt l=40n nfin=1
Nmn_sense_c19 load_c avg_c tail vss nmos_lvt l=40n nfin=1
Nmn_sense_c20 load_c avg_c tail vss nmos_lvt l=40n nfin=1
Nmn_sense_c21 load_c avg_c tail vss nmos_lvt l=40n nfin=1
Nmn_sense_c22 load_c avg_c tail vss nmos_lvt l=40n nfin=1
Nmn_sense_c23 load_c avg_c tail vss nmos_lvt l=40n nfin=1
Nmn_sense_c24 load_c avg_c tail vss nmos_lvt l=40n nfin=1
Nmn_sense_c25 load_c avg_c tail vss nmos_lvt l=40n nfin=1
Nmn_sense_c26 load_c avg_c tail vss nmos_lvt l=40n nfin=1
Nmn_sense_c27 load_c avg_c tail vss nmos_lvt l=40n nfin=1
Nmn_sense_c28 load_c avg_c tail vss nmos_lvt l=40n nfin=1
Nmn_sense_c29 load_c avg_c tail vss nmos_lvt l=40n nfin=1
Nmn_sense_c30 load_c avg_c tail vss nmos_lvt l=40n nfin=1
Nmn_sense_c31 load_c avg_c tail vss nmos_lvt l=40n nfin=1
Nmn_sense_c32 load_c avg_c tail vss nmos_lvt l=40n nfin=1
Rload_out vdd load_out {160k*res_scale}
Rload_c vdd load_c {160k*res_scale}

* Integrating amplifier
* Four devices to each position, and the spread that is left is divided by the gain of the sense
* amplifier. The pair and the mirror are degenerated alike, so the pair stays linear over a 1 % duty
* error and slews at a few mV/ns, and the mirror's spread does not outweigh the pair's.
Nmn_int_c1 vc load_c sint_c vss nmos_lvt l=40n nfin=1
Nmn_int_c2 vc load_c sint_c vss nmos_lvt l=40n nfin=1
Nmn_int_c3 vc load_c sint_c vss nmos_lvt l=40n nfin=1
Nmn_int_c4 vc load_c sint_c vss nmos_lvt l=40n nfin=1
Nmn_int_out1 pdiode load_out sint_out vss nmos_lvt l=40n nfin=1
Nmn_int_out2 pdiode load_out sint_out vss nmos_lvt l=40n nfin=1
Nmn_int_out3 pdiode load_out sint_out vss nmos_lvt l=40n nfin=1
Nmn_int_out4 pdiode load_out sint_out vss nmos_lvt l=40n nfin=1
Nmp_diode1 pdiode pdiode psdiode vdd pmos_lvt l=40n nfin=1
Nmp_diode2 pdiode pdiode psdiode vdd pmos_lvt l=40n nfin=1
Nmp_diode3 pdiode pdiode psdiode vdd pmos_lvt l=40n nfin=1
Nmp_diode4 pdiode pdiode psdiode vdd pmos_lvt l=40n nfin=1
Nmp_mirror1 vc pdiode psmirror vdd pmos_lvt l=40n nfin=1
Nmp_mirror2 vc pdiode psmirror vdd pmos_lvt l=40n nfin=1
Nmp_mirror3 vc pdiode psmirror vdd pmos_lvt l=40n nfin=1
Nmp_mirror4 vc pdiode psmirror vdd pmos_lvt l=40n nfin=1
Rint_c sint_c tail_int {40k*res_scale}
Rint_out sint_out tail_int {40k*res_scale}
Rdiode vdd psdiode {40k*res_scale}
Rmirror vdd psmirror {40k*res_scale}
Cint vc vss {700f*cap_scale}

* Tail resistors
* Resistors set the tail currents, because a weak-inversion mirror would turn 15 mV of spread into
* a factor of two in current
Rtail tail vss {56k*res_scale}
Rtail_int tail_int vss {36k*res_scale}

* Wire load
Cw_pmid pmid vss {0.15f*wire_scale}
Cw_nmid nmid vss {0.15f*wire_scale}
Cw_b b vss {0.15f*wire_scale}
Cw_d d vss {0.15f*wire_scale}
Cw_c c vss {0.15f*wire_scale}
Cw_out out vss {0.15f*wire_scale}
Cw_avg_out1 avg_out1 vss {0.15f*wire_scale}
Cw_avg_out avg_out vss {0.15f*wire_scale}
Cw_avg_c1 avg_c1 vss {0.15f*wire_scale}
Cw_avg_c avg_c vss {0.15f*wire_scale}
Cw_pdiode pdiode vss {0.15f*wire_scale}
Cw_vc vc vss {0.15f*wire_scale}
Cw_tail tail vss {0.15f*wire_scale}
Cw_load_out load_out vss {0.15f*wire_scale}
Cw_load_c load_c vss {0.15f*wire_scale}
Cw_tail_int tail_int vss {0.15f*wire_scale}
Cw_psdiode psdiode vss {0.15f*wire_scale}
Cw_psmirror psmirror vss {0.15f*wire_scale}
Cw_sint_c sint_c vss {0.15f*wire_scale}
Cw_sint_out sint_out vss {0.15f*wire_scale}
.ends
