* Duty corrector
.subckt duty_corrector vdd vss in out

* Buffer the input
* Light load on the output buffer
Nmn_in a in vss vss nmos_lvt l=20n nfin=2
Nmp_in a in vdd vdd pmos_lvt l=20n nfin=3

* Skew stage
* A rising vc strengthens the pull-down and starves the pull-up, so b spends less time high
Nmp_starve pmid vc vdd vdd pmos_lvt l=20n nfin=2
Nmp_skew b a pmid vdd pmos_lvt l=20n nfin=2
Nmn_skew b a nmid vss nmos_lvt l=20n nfin=2
Nmn_starve nmid vc vss vss nmos_lvt l=20n nfin=2

* Restore the edges
Nmn_c c b vss vss nmos_lvt l=20n nfin=2
Nmp_c c b vdd vdd pmos_lvt l=20n nfin=3

* Drive the tile gate
Nmn_out out c vss vss nmos_lvt l=20n nfin=4
Nmp_out out c vdd vdd pmos_lvt l=20n nfin=6

* Average out and its complement
* Two equal RC sections on each side, so the clock ripple at the amplifier stays a few mV
Rout1 out avg_out1 {40k*res_scale}
Cout1 avg_out1 vss {25f*cap_scale}
Rout2 avg_out1 avg_out {40k*res_scale}
Cout2 avg_out vss {25f*cap_scale}
Rc1 c avg_c1 {40k*res_scale}
Cc1 avg_c1 vss {25f*cap_scale}
Rc2 avg_c1 avg_c {40k*res_scale}
Cc2 avg_c vss {25f*cap_scale}

* Integrating amplifier
* The pair is split into eight separate devices a side, because a single device carries the whole
* 15 mV threshold spread and 2 % of duty is only 28 mV between the two averages
Nmn_sense_out1 pdiode avg_out tail vss nmos_lvt l=40n nfin=1
Nmn_sense_out2 pdiode avg_out tail vss nmos_lvt l=40n nfin=1
Nmn_sense_out3 pdiode avg_out tail vss nmos_lvt l=40n nfin=1
Nmn_sense_out4 pdiode avg_out tail vss nmos_lvt l=40n nfin=1
Nmn_sense_out5 pdiode avg_out tail vss nmos_lvt l=40n nfin=1
Nmn_sense_out6 pdiode avg_out tail vss nmos_lvt l=40n nfin=1
Nmn_sense_out7 pdiode avg_out tail vss nmos_lvt l=40n nfin=1
Nmn_sense_out8 pdiode avg_out tail vss nmos_lvt l=40n nfin=1
Nmn_sense_c1 vc avg_c tail vss nmos_lvt l=40n nfin=1
Nmn_sense_c2 vc avg_c tail vss nmos_lvt l=40n nfin=1
Nmn_sense_c3 vc avg_c tail vss nmos_lvt l=40n nfin=1
Nmn_sense_c4 vc avg_c tail vss nmos_lvt l=40n nfin=1
Nmn_sense_c5 vc avg_c tail vss nmos_lvt l=40n nfin=1
Nmn_sense_c6 vc avg_c tail vss nmos_lvt l=40n nfin=1
Nmn_sense_c7 vc avg_c tail vss nmos_lvt l=40n nfin=1
Nmn_sense_c8 vc avg_c tail vss nmos_lvt l=40n nfin=1
* Degenerate the mirror, so its threshold spread counts for less than the pair's
Nmp_diode pdiode pdiode psdiode vdd pmos_lvt l=40n nfin=2
Nmp_mirror vc pdiode psmirror vdd pmos_lvt l=40n nfin=2
Rdiode vdd psdiode {40k*res_scale}
Rmirror vdd psmirror {40k*res_scale}
Cint vc vss {500f*cap_scale}

* Bias the tail
* The pair sits near vdd/2, so only a tail of a few uA keeps it in weak inversion
Rbias vdd nbias {300k*res_scale}
Nmn_bias nbias nbias vss vss nmos_lvt l=40n nfin=2
Nmn_tail tail nbias vss vss nmos_lvt l=40n nfin=4

* Wire load
Cw_a a vss {0.15f*wire_scale}
Cw_pmid pmid vss {0.15f*wire_scale}
Cw_nmid nmid vss {0.15f*wire_scale}
Cw_b b vss {0.15f*wire_scale}
Cw_c c vss {0.15f*wire_scale}
Cw_out out vss {0.15f*wire_scale}
Cw_avg_out1 avg_out1 vss {0.15f*wire_scale}
Cw_avg_out avg_out vss {0.15f*wire_scale}
Cw_avg_c1 avg_c1 vss {0.15f*wire_scale}
Cw_avg_c avg_c vss {0.15f*wire_scale}
Cw_pdiode pdiode vss {0.15f*wire_scale}
Cw_vc vc vss {0.15f*wire_scale}
Cw_nbias nbias vss {0.15f*wire_scale}
Cw_tail tail vss {0.15f*wire_scale}
Cw_psdiode psdiode vss {0.15f*wire_scale}
Cw_psmirror psmirror vss {0.15f*wire_scale}
.ends
