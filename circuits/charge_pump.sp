* Charge pump

.subckt charge_pump vdd vss up upb dn dnb pump_en icp0 icp1 icp2 icp3 icp4 icp5 icp6 icp7 ibias_cp vctrl

* Bias input diode
* 9 fins for 10 uA give 1 uA a fin in the sinks, whose drains sit lower than the diode
Nmn_bias ibias_cp ibias_cp vss vss nmos_lvt l=40n nfin=9
* Hold the sink gates steady while 255 fins of drain switch under them
Cbias ibias_cp vss {0.5p*cap_scale}

* PMOS tail bias for the amplifiers
* 4 uA at unit density
Nmn_pbias pbias ibias_cp vss vss nmos_lvt l=40n nfin=4
Nmp_pbias pbias pbias vdd vdd pmos_lvt l=40n nfin=4
Cw_pbias pbias vss {0.15f*wire_scale}

* Buffer enable
* Minimum inverters, the enable is static
Nmn_enb enb pump_en vss vss nmos_lvt l=20n nfin=1
Nmp_enb enb pump_en vdd vdd pmos_lvt l=20n nfin=2
Nmn_en en enb vss vss nmos_lvt l=20n nfin=1
Nmp_en en enb vdd vdd pmos_lvt l=20n nfin=2
Cw_enb enb vss {0.15f*wire_scale}
Cw_en en vss {0.15f*wire_scale}

* Decode steering gates
* Each gate drives 255 switch fins, sized for edges near 10 ps
Xup_out vdd vss up en pgate_out charge_pump_nand
Xup_dummy vdd vss upb enb pgate_dummy charge_pump_nor
Xdn_out vdd vss dnb enb ngate_out charge_pump_nor
Xdn_dummy vdd vss dn en ngate_dummy charge_pump_nand

* Binary-weighted cells
Xbit0 vdd vss icp0 en vbp ibias_cp pgate_out pgate_dummy ngate_out ngate_dummy vctrl dummy charge_pump_cell fins=1
Xbit1 vdd vss icp1 en vbp ibias_cp pgate_out pgate_dummy ngate_out ngate_dummy vctrl dummy charge_pump_cell fins=2
Xbit2 vdd vss icp2 en vbp ibias_cp pgate_out pgate_dummy ngate_out ngate_dummy vctrl dummy charge_pump_cell fins=4
Xbit3 vdd vss icp3 en vbp ibias_cp pgate_out pgate_dummy ngate_out ngate_dummy vctrl dummy charge_pump_cell fins=8
Xbit4 vdd vss icp4 en vbp ibias_cp pgate_out pgate_dummy ngate_out ngate_dummy vctrl dummy charge_pump_cell fins=16
Xbit5 vdd vss icp5 en vbp ibias_cp pgate_out pgate_dummy ngate_out ngate_dummy vctrl dummy charge_pump_cell fins=32
Xbit6 vdd vss icp6 en vbp ibias_cp pgate_out pgate_dummy ngate_out ngate_dummy vctrl dummy charge_pump_cell fins=64
Xbit7 vdd vss icp7 en vbp ibias_cp pgate_out pgate_dummy ngate_out ngate_dummy vctrl dummy charge_pump_cell fins=128

* Replica cell, always on into rep
Xreplica vdd vss vdd vdd vbp ibias_cp vss vdd vdd vss rep dummy charge_pump_cell fins=4

* Active mirror amplifier
Xmirror_amp vdd vss rep vctrl vbp ibias_cp pbias charge_pump_ota tail=4
* Dominant pole of the mirror loop, well below the pole at rep
Cvbp vbp vss {1p*cap_scale}

* Dummy node buffer
Xdummy_amp vdd vss vctrl dummy dummy ibias_cp pbias charge_pump_ota tail=16
* Absorbs the unbalanced current while only one of up and dn is on
Cdummy dummy vss {1p*cap_scale}

* Wire load
Cw_pgate_out pgate_out vss {0.15f*wire_scale}
Cw_pgate_dummy pgate_dummy vss {0.15f*wire_scale}
Cw_ngate_out ngate_out vss {0.15f*wire_scale}
Cw_ngate_dummy ngate_dummy vss {0.15f*wire_scale}
Cw_vbp vbp vss {0.15f*wire_scale}
Cw_rep rep vss {0.15f*wire_scale}
Cw_dummy dummy vss {0.15f*wire_scale}
Cw_vctrl vctrl vss {0.15f*wire_scale}
.ends

* Source and sink of one bit with their steering switches
.subckt charge_pump_cell vdd vss code en vbp vbn pgate_out pgate_dummy ngate_out ngate_dummy out dummy fins=1

* Decode code and enable
* Minimum gates, the code is static
Nmn_code1 code_b code mid vss nmos_lvt l=20n nfin=1
Nmn_code2 mid en vss vss nmos_lvt l=20n nfin=1
Nmp_code1 code_b code vdd vdd pmos_lvt l=20n nfin=1
Nmp_code2 code_b en vdd vdd pmos_lvt l=20n nfin=1
Nmn_code3 code_on code_b vss vss nmos_lvt l=20n nfin=1
Nmp_code3 code_on code_b vdd vdd pmos_lvt l=20n nfin=1

* Source side
* One fin a microampere in every device, so each cell copies the replica voltages.
* LVT code switches, because RVT ones stop the ff operating point from converging.
Nmp_code psrc code_b vdd vdd pmos_lvt l=20n nfin={fins}
Nmp_src pdrain vbp psrc vdd pmos_lvt l=40n nfin={fins}
* RVT switches to keep off-state leakage at vctrl low
Nmp_out out pgate_out pdrain vdd pmos_rvt l=20n nfin={fins}
Nmp_dummy dummy pgate_dummy pdrain vdd pmos_rvt l=20n nfin={fins}

* Sink side
Nmn_code nsrc code_on vss vss nmos_lvt l=20n nfin={fins}
Nmn_sink ndrain vbn nsrc vss nmos_lvt l=40n nfin={fins}
Nmn_out out ngate_out ndrain vss nmos_rvt l=20n nfin={fins}
Nmn_dummy dummy ngate_dummy ndrain vss nmos_rvt l=20n nfin={fins}

* Wire load
Cw_code_b code_b vss {0.15f*wire_scale}
Cw_mid mid vss {0.15f*wire_scale}
Cw_code_on code_on vss {0.15f*wire_scale}
Cw_psrc psrc vss {0.15f*wire_scale}
Cw_pdrain pdrain vss {0.15f*wire_scale}
Cw_nsrc nsrc vss {0.15f*wire_scale}
Cw_ndrain ndrain vss {0.15f*wire_scale}
.ends

* Steering gate drivers
.subckt charge_pump_nand vdd vss a b y
* Stacked pull-down twice the pull-up width to balance the edges
Nmn_a y a mid vss nmos_lvt l=20n nfin=12
Nmn_b mid b vss vss nmos_lvt l=20n nfin=12
Nmp_a y a vdd vdd pmos_lvt l=20n nfin=8
Nmp_b y b vdd vdd pmos_lvt l=20n nfin=8
Cw_mid mid vss {0.15f*wire_scale}
.ends

.subckt charge_pump_nor vdd vss a b y
* Stacked pull-up twice the pull-down width to balance the edges
Nmp_a y a mid vdd pmos_lvt l=20n nfin=16
Nmp_b mid b vdd vdd pmos_lvt l=20n nfin=16
Nmn_a y a vss vss nmos_lvt l=20n nfin=8
Nmn_b y b vss vss nmos_lvt l=20n nfin=8
Cw_mid mid vss {0.15f*wire_scale}
.ends

* Rail-to-rail input amplifier
* An NMOS pair and a PMOS pair work in parallel, so the gain holds over the
* whole control window. Both pairs feed diodes and the output is mirrored from
* them, so the output can reach vdd - 0.25 V with the inputs at 0.15 V.
.subckt charge_pump_ota vdd vss inp inn out nbias pbias tail=4

* NMOS pair
* Tail at unit density
Nmn_tail ntail nbias vss vss nmos_lvt l=40n nfin={tail}
* LVT pair over SLVT loads leaves the pair in saturation at the window edge
Nmn_inp push_diode inp ntail vss nmos_lvt l=40n nfin={tail}
Nmn_inn cross_p inn ntail vss nmos_lvt l=40n nfin={tail}

* PMOS pair
Nmp_tail ptail pbias vdd vdd pmos_lvt l=40n nfin={tail}
Nmp_inp pull_diode inp ptail vdd pmos_lvt l=40n nfin={tail}
Nmp_inn cross_n inn ptail vdd pmos_lvt l=40n nfin={tail}

* Fold the inn currents across
* Long devices for gain, the offset sets the match at the window edges
Nmp_cross_diode cross_p cross_p vdd vdd pmos_lvt l=60n nfin={tail}
Nmp_cross pull_diode cross_p vdd vdd pmos_lvt l=60n nfin={tail}
Nmn_cross_diode cross_n cross_n vss vss nmos_lvt l=60n nfin={tail}
Nmn_cross push_diode cross_n vss vss nmos_lvt l=60n nfin={tail}

* Output mirrors
Nmp_push_diode push_diode push_diode vdd vdd pmos_lvt l=60n nfin={tail}
Nmp_push out push_diode vdd vdd pmos_lvt l=60n nfin={tail}
Nmn_pull_diode pull_diode pull_diode vss vss nmos_lvt l=60n nfin={tail}
Nmn_pull out pull_diode vss vss nmos_lvt l=60n nfin={tail}

* Wire load
Cw_ntail ntail vss {0.15f*wire_scale}
Cw_ptail ptail vss {0.15f*wire_scale}
Cw_push_diode push_diode vss {0.15f*wire_scale}
Cw_pull_diode pull_diode vss {0.15f*wire_scale}
Cw_cross_p cross_p vss {0.15f*wire_scale}
Cw_cross_n cross_n vss {0.15f*wire_scale}
.ends
