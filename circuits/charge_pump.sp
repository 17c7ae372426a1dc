* Charge pump

.subckt charge_pump vdd vss up upb dn dnb pump_en icp0 icp1 icp2 icp3 icp4 icp5 icp6 icp7 ibias_cp vctrl

* Bias input diode
* 9 fins for 10 uA give 1 uA a fin in the sinks, whose drains sit lower than the diode
Nmn_bias ibias_cp ibias_cp vss vss nmos_lvt l=40n nfin=9
* Hold the sink gates steady while the sink drains switch under them
Cbias ibias_cp vss {0.5p*cap_scale}

* Binary-weighted sources and sinks
Xbit0 vdd vss icp0 vbp ibias_cp psum nsum charge_pump_bit fins=1 pfins=1
Xbit1 vdd vss icp1 vbp ibias_cp psum nsum charge_pump_bit fins=2 pfins=1
Xbit2 vdd vss icp2 vbp ibias_cp psum nsum charge_pump_bit fins=4 pfins=2
Xbit3 vdd vss icp3 vbp ibias_cp psum nsum charge_pump_bit fins=8 pfins=4
Xbit4 vdd vss icp4 vbp ibias_cp psum nsum charge_pump_bit fins=16 pfins=8
Xbit5 vdd vss icp5 vbp ibias_cp psum nsum charge_pump_bit fins=32 pfins=16
Xbit6 vdd vss icp6 vbp ibias_cp psum nsum charge_pump_bit fins=64 pfins=32
Xbit7 vdd vss icp7 vbp ibias_cp psum nsum charge_pump_bit fins=128 pfins=64

* Steering enable
* Minimum inverter, the enable is static
Nmn_enb enb pump_en vss vss nmos_lvt l=20n nfin=1
Nmp_enb enb pump_en vdd vdd pmos_lvt l=20n nfin=2

* Steering gate drivers
* Each pair of switches is driven from both PFD outputs, so the current hands
* over where the two gate edges cross and not at a threshold that moves with
* vctrl. Stacks are twice the width of the parallel devices to balance the edges.
Xup_out vdd vss up pump_en pgate_out charge_pump_nand
Xup_dummy vdd vss upb enb pgate_dummy charge_pump_nor
Xdn_out vdd vss dnb enb ngate_out charge_pump_nor
Xdn_dummy vdd vss dn pump_en ngate_dummy charge_pump_nand

* Steering switches
* RVT keeps the leakage into vctrl low while the pump is off: LVT switches
* leaked 4.7 nA and SLVT ones 13 nA at ss and 125 C. Each switch is 64 PMOS
* or 40 NMOS fins, a quarter of the first cut, so that it runs near moderate
* inversion at the window's ends rather than deep in weak inversion, where
* psum and nsum moved slowly and their capacitance swapped charge with vctrl.
* Each is eight devices, so the step of psum or nsum when the current moves
* from the dummy switch to the output switch averages eight threshold draws.
Nmp_out_a vctrl pgate_out psum vdd pmos_rvt l=20n nfin=8
Nmp_out_b vctrl pgate_out psum vdd pmos_rvt l=20n nfin=8
Nmp_out_c vctrl pgate_out psum vdd pmos_rvt l=20n nfin=8
Nmp_out_d vctrl pgate_out psum vdd pmos_rvt l=20n nfin=8
Nmp_out_e vctrl pgate_out psum vdd pmos_rvt l=20n nfin=8
Nmp_out_f vctrl pgate_out psum vdd pmos_rvt l=20n nfin=8
Nmp_out_g vctrl pgate_out psum vdd pmos_rvt l=20n nfin=8
Nmp_out_h vctrl pgate_out psum vdd pmos_rvt l=20n nfin=8
Nmp_dummy_a dummy pgate_dummy psum vdd pmos_rvt l=20n nfin=8
Nmp_dummy_b dummy pgate_dummy psum vdd pmos_rvt l=20n nfin=8
Nmp_dummy_c dummy pgate_dummy psum vdd pmos_rvt l=20n nfin=8
Nmp_dummy_d dummy pgate_dummy psum vdd pmos_rvt l=20n nfin=8
Nmp_dummy_e dummy pgate_dummy psum vdd pmos_rvt l=20n nfin=8
Nmp_dummy_f dummy pgate_dummy psum vdd pmos_rvt l=20n nfin=8
Nmp_dummy_g dummy pgate_dummy psum vdd pmos_rvt l=20n nfin=8
Nmp_dummy_h dummy pgate_dummy psum vdd pmos_rvt l=20n nfin=8
Nmn_out_a vctrl ngate_out nsum vss nmos_rvt l=20n nfin=5
Nmn_out_b vctrl ngate_out nsum vss nmos_rvt l=20n nfin=5
Nmn_out_c vctrl ngate_out nsum vss nmos_rvt l=20n nfin=5
Nmn_out_d vctrl ngate_out nsum vss nmos_rvt l=20n nfin=5
Nmn_out_e vctrl ngate_out nsum vss nmos_rvt l=20n nfin=5
Nmn_out_f vctrl ngate_out nsum vss nmos_rvt l=20n nfin=5
Nmn_out_g vctrl ngate_out nsum vss nmos_rvt l=20n nfin=5
Nmn_out_h vctrl ngate_out nsum vss nmos_rvt l=20n nfin=5
Nmn_dummy_a dummy ngate_dummy nsum vss nmos_rvt l=20n nfin=5
Nmn_dummy_b dummy ngate_dummy nsum vss nmos_rvt l=20n nfin=5
Nmn_dummy_c dummy ngate_dummy nsum vss nmos_rvt l=20n nfin=5
Nmn_dummy_d dummy ngate_dummy nsum vss nmos_rvt l=20n nfin=5
Nmn_dummy_e dummy ngate_dummy nsum vss nmos_rvt l=20n nfin=5
Nmn_dummy_f dummy ngate_dummy nsum vss nmos_rvt l=20n nfin=5
Nmn_dummy_g dummy ngate_dummy nsum vss nmos_rvt l=20n nfin=5
Nmn_dummy_h dummy ngate_dummy nsum vss nmos_rvt l=20n nfin=5

* Balance amplifier
* While both outputs are off the real source and sink currents meet at dummy.
* The amplifier moves the source bias until dummy sits at vctrl, so the same
* devices that later drive vctrl are matched, whatever their threshold draws.
Xbalance_amp vdd vss dummy vctrl vbp ibias_cp charge_pump_ota
* Dominant pole of the balance loop
Cvbp vbp vss {2p*cap_scale}
* Holds dummy within a few mV while one side alone drives vctrl for a reset pulse
Cdummy dummy vss {1p*cap_scale}

* Wire load
Cw_enb enb vss {0.15f*wire_scale}
Cw_pgate_out pgate_out vss {0.15f*wire_scale}
Cw_pgate_dummy pgate_dummy vss {0.15f*wire_scale}
Cw_ngate_out ngate_out vss {0.15f*wire_scale}
Cw_ngate_dummy ngate_dummy vss {0.15f*wire_scale}
Cw_psum psum vss {0.15f*wire_scale}
Cw_nsum nsum vss {0.15f*wire_scale}
Cw_vbp vbp vss {0.15f*wire_scale}
Cw_dummy dummy vss {0.15f*wire_scale}
Cw_vctrl vctrl vss {0.15f*wire_scale}
.ends

* Source and sink of one bit with their code switches
.subckt charge_pump_bit vdd vss code vbp vbn psum nsum fins=1 pfins=1

* Invert the code bit
* Minimum inverter, the code is static
Nmn_inv code_b code vss vss nmos_lvt l=20n nfin=1
Nmp_inv code_b code vdd vdd pmos_lvt l=20n nfin=1

* Code switches
* LVT, because RVT switches stop the operating point from converging at -40 C.
* The PMOS switch has half the fins of its source, so a disabled bit leaks about
* as much on the source side as on the sink side at 125 C.
Nmp_code psrc code_b vdd vdd pmos_lvt l=20n nfin={pfins}
Nmn_code nsrc code vss vss nmos_lvt l=20n nfin={fins}

* Source and sink
* One fin a microampere. SLVT sources hold vbp high enough for the balance
* amplifier's output at the top of the window.
Nmp_src psum vbp psrc vdd pmos_slvt l=40n nfin={fins}
Nmn_sink nsum vbn nsrc vss nmos_lvt l=40n nfin={fins}

* Wire load
Cw_code_b code_b vss {0.15f*wire_scale}
Cw_psrc psrc vss {0.15f*wire_scale}
Cw_nsrc nsrc vss {0.15f*wire_scale}
.ends

* Steering gate drivers
.subckt charge_pump_nand vdd vss a b y
* Stacked pull-down twice the pull-up width to balance the edges into the switch gates
Nmn_a y a mid vss nmos_lvt l=20n nfin=12
Nmn_b mid b vss vss nmos_lvt l=20n nfin=12
Nmp_a y a vdd vdd pmos_lvt l=20n nfin=8
Nmp_b y b vdd vdd pmos_lvt l=20n nfin=8
Cw_mid mid vss {0.15f*wire_scale}
.ends

.subckt charge_pump_nor vdd vss a b y
* Stacked pull-up twice the pull-down width to balance the edges into the switch gates
Nmp_a y a mid vdd pmos_lvt l=20n nfin=16
Nmp_b mid b vdd vdd pmos_lvt l=20n nfin=16
Nmn_a y a vss vss nmos_lvt l=20n nfin=8
Nmn_b y b vss vss nmos_lvt l=20n nfin=8
Cw_mid mid vss {0.15f*wire_scale}
.ends

* Five-transistor amplifier
* The SLVT pair keeps conducting with its inputs at 0.15 V, where the tail
* leaves saturation and the pair works pseudo-differentially. Every pair and
* load device is eight parallel devices, because the offset sets the residual
* up/down mismatch and each device draws its own threshold.
.subckt charge_pump_ota vdd vss inp inn out nbias
* Tail at the bias density
Nmn_tail ntail nbias vss vss nmos_lvt l=40n nfin=4
Nmn_inp_a diode inp ntail vss nmos_slvt l=40n nfin=1
Nmn_inp_b diode inp ntail vss nmos_slvt l=40n nfin=1
Nmn_inp_c diode inp ntail vss nmos_slvt l=40n nfin=1
Nmn_inp_d diode inp ntail vss nmos_slvt l=40n nfin=1
Nmn_inp_e diode inp ntail vss nmos_slvt l=40n nfin=1
Nmn_inp_f diode inp ntail vss nmos_slvt l=40n nfin=1
Nmn_inp_g diode inp ntail vss nmos_slvt l=40n nfin=1
Nmn_inp_h diode inp ntail vss nmos_slvt l=40n nfin=1
Nmn_inn_a out inn ntail vss nmos_slvt l=40n nfin=1
Nmn_inn_b out inn ntail vss nmos_slvt l=40n nfin=1
Nmn_inn_c out inn ntail vss nmos_slvt l=40n nfin=1
Nmn_inn_d out inn ntail vss nmos_slvt l=40n nfin=1
Nmn_inn_e out inn ntail vss nmos_slvt l=40n nfin=1
Nmn_inn_f out inn ntail vss nmos_slvt l=40n nfin=1
Nmn_inn_g out inn ntail vss nmos_slvt l=40n nfin=1
Nmn_inn_h out inn ntail vss nmos_slvt l=40n nfin=1
* Long loads for gain
Nmp_diode_a diode diode vdd vdd pmos_lvt l=40n nfin=1
Nmp_diode_b diode diode vdd vdd pmos_lvt l=40n nfin=1
Nmp_diode_c diode diode vdd vdd pmos_lvt l=40n nfin=1
Nmp_diode_d diode diode vdd vdd pmos_lvt l=40n nfin=1
Nmp_diode_e diode diode vdd vdd pmos_lvt l=40n nfin=1
Nmp_diode_f diode diode vdd vdd pmos_lvt l=40n nfin=1
Nmp_diode_g diode diode vdd vdd pmos_lvt l=40n nfin=1
Nmp_diode_h diode diode vdd vdd pmos_lvt l=40n nfin=1
Nmp_out_a out diode vdd vdd pmos_lvt l=40n nfin=1
Nmp_out_b out diode vdd vdd pmos_lvt l=40n nfin=1
Nmp_out_c out diode vdd vdd pmos_lvt l=40n nfin=1
Nmp_out_d out diode vdd vdd pmos_lvt l=40n nfin=1
Nmp_out_e out diode vdd vdd pmos_lvt l=40n nfin=1
Nmp_out_f out diode vdd vdd pmos_lvt l=40n nfin=1
Nmp_out_g out diode vdd vdd pmos_lvt l=40n nfin=1
Nmp_out_h out diode vdd vdd pmos_lvt l=40n nfin=1
Cw_ntail ntail vss {0.15f*wire_scale}
Cw_diode diode vss {0.15f*wire_scale}
.ends
