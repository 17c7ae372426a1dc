* Ring V-to-I converter
.subckt vi_converter vdd vss vctrl vref ibias_vi gain0 gain1 gain2 gain3 gain4 gain5 gain6 gain7
+ offset0 offset1 offset2 offset3 offset4 offset5 offset6 offset7 band0 band1 band2 vbn vbp

* Bias input diode, 1.25 uA a fin at 10 uA
Nmn_bias ibias_vi ibias_vi vss vss nmos_lvt l=40n nfin=8

* Derive the fine offset bias at 1/16 of a bias fin
* One bias fin, mirrored 1:1 through a PMOS pair into a 16-fin diode
Nmn_fine_sink fine_pmos ibias_vi vss vss nmos_lvt l=40n nfin=1
Nmp_fine_diode fine_pmos fine_pmos vdd vdd pmos_lvt l=40n nfin=1
Nmp_fine_source fine_bias fine_pmos vdd vdd pmos_lvt l=40n nfin=1
Nmn_fine_diode fine_bias fine_bias vss vss nmos_lvt l=40n nfin=16

* Band DAC, 13 bias fins a band step
Xband0 dac band0 ibias_vi vss vi_converter_cell13
Xband1 dac band1 ibias_vi vss vi_converter_cell26
Xband2 dac band2 ibias_vi vss vi_converter_cell52

* Offset DAC, low nibble from the fine bias and high nibble from the main bias
* The 255-step span is 15.9 bias fins, which is 1.22 band steps
Xoffset0 dac offset0 fine_bias vss vi_converter_cell1
Xoffset1 dac offset1 fine_bias vss vi_converter_cell2
Xoffset2 dac offset2 fine_bias vss vi_converter_cell4
Xoffset3 dac offset3 fine_bias vss vi_converter_cell8
Xoffset4 dac offset4 ibias_vi vss vi_converter_cell1
Xoffset5 dac offset5 ibias_vi vss vi_converter_cell2
Xoffset6 dac offset6 ibias_vi vss vi_converter_cell4
Xoffset7 dac offset7 ibias_vi vss vi_converter_cell8

* DAC current collector
* Wide diode keeps the DAC switches and sinks in saturation
Nmp_dac_diode dac dac vdd vdd pmos_lvt l=40n nfin=24

* Degenerated pair on vctrl and vref
* Wide low-threshold devices hold the sources high enough to keep the tails saturated
Nmn_pair_ctrl pair_ctrl vctrl source_ctrl vss nmos_slvt l=20n nfin=96
Nmn_pair_ref pair_ref vref source_ref vss nmos_slvt l=20n nfin=96

* Tail sinks of about 30 uA, enough for the widest gain over a 0.2 V swing
* Long channels because tail conductance adds to the lowest gain
Nmn_tail_ctrl source_ctrl ibias_vi vss vss nmos_lvt l=100n nfin=50
Nmn_tail_ref source_ref ibias_vi vss vss nmos_lvt l=100n nfin=50

* Matched pair loads hold both drains at the same voltage at vctrl = vref
* Wide enough to leave the input devices saturated at vctrl = vdd - 0.15 V
Nmp_load_ctrl pair_ctrl pair_ctrl vdd vdd pmos_lvt l=40n nfin=48
Nmp_load_ref pair_ref pair_ref vdd vdd pmos_lvt l=40n nfin=48

* Degeneration conductance of 0.7 uS a gain step
* The tails and input devices alone give the lowest gain (about 14 uA/V).
* No current flows in it at vctrl = vref, so a gain step leaves the ring alone there
Xgain0 source_ctrl source_ref gain0 vss vi_converter_degen resistance=1.4286meg width=1
Xgain1 source_ctrl source_ref gain1 vss vi_converter_degen resistance=714.3k width=1
Xgain2 source_ctrl source_ref gain2 vss vi_converter_degen resistance=357.1k width=1
Xgain3 source_ctrl source_ref gain3 vss vi_converter_degen resistance=178.6k width=1
Xgain4 source_ctrl source_ref gain4 vss vi_converter_degen resistance=89.29k width=1
Xgain5 source_ctrl source_ref gain5 vss vi_converter_degen resistance=44.64k width=2
Xgain6 source_ctrl source_ref gain6 vss vi_converter_degen resistance=22.32k width=4
Xgain7 source_ctrl source_ref gain7 vss vi_converter_degen resistance=11.16k width=8

* Sum the DAC and pair currents into the NMOS bias diode
* The DAC is copied at 4/3, which widens every band and step alike, so the overlap holds
* while the top of band 7 reaches 4.4 GHz at ss.
Nmp_sum_dac vbn dac vdd vdd pmos_lvt l=40n nfin=32
* Pair copied 1:1, so the gain is unchanged
Nmp_sum_pair vbn pair_ctrl vdd vdd pmos_lvt l=40n nfin=48
* Three bias fins are taken from the sum to pull the foot of band 0 down by an eighth,
* because the pair current alone put it near 2 GHz at ff. The gain is untouched.
Nmn_steal vbn ibias_vi vss vss nmos_lvt l=40n nfin=3
* Output diode at about 8 uA a fin at the top of band 7
Nmn_out_diode vbn vbn vss vss nmos_lvt l=40n nfin=24

* Copy the sum into the PMOS bias diode
* 24n/36p diodes set the ring ratio to 40/3 against 320n/480p starving devices
Nmn_out_mirror vbp vbn vss vss nmos_lvt l=40n nfin=24
Nmp_out_diode vbp vbp vdd vdd pmos_lvt l=40n nfin=36

* Wire load
Cwire_fine_pmos fine_pmos vss {0.15f*wire_scale}
Cwire_fine_bias fine_bias vss {0.15f*wire_scale}
Cwire_dac dac vss {0.15f*wire_scale}
Cwire_pair_ctrl pair_ctrl vss {0.15f*wire_scale}
Cwire_pair_ref pair_ref vss {0.15f*wire_scale}
Cwire_source_ctrl source_ctrl vss {0.15f*wire_scale}
Cwire_source_ref source_ref vss {0.15f*wire_scale}
Cwire_vbn vbn vss {0.15f*wire_scale}
Cwire_vbp vbp vss {0.15f*wire_scale}
.ends

* Switched gain conductance
.subckt vi_converter_degen a b enable vss resistance=100k width=1
* Switch width keeps its on-resistance near 5 % of the resistor
Nmn_switch a enable middle vss nmos_lvt l=20n nfin={width}
Rdegen middle b {resistance*res_scale}

* Wire load
Cwire middle vss {0.15f*wire_scale}
.ends

* Switched current sinks, sized in bias fins
.subckt vi_converter_cell1 out enable bias vss
* One fin of the bias it copies
Nmn_switch out enable middle vss nmos_lvt l=20n nfin=1
Nmn_sink middle bias vss vss nmos_lvt l=40n nfin=1
Cwire middle vss {0.15f*wire_scale}
.ends

.subckt vi_converter_cell2 out enable bias vss
* Two fins of the bias it copies
Nmn_switch out enable middle vss nmos_lvt l=20n nfin=1
Nmn_sink middle bias vss vss nmos_lvt l=40n nfin=2
Cwire middle vss {0.15f*wire_scale}
.ends

.subckt vi_converter_cell4 out enable bias vss
* Four fins of the bias it copies
Nmn_switch out enable middle vss nmos_lvt l=20n nfin=2
Nmn_sink middle bias vss vss nmos_lvt l=40n nfin=4
Cwire middle vss {0.15f*wire_scale}
.ends

.subckt vi_converter_cell8 out enable bias vss
* Eight fins of the bias it copies
Nmn_switch out enable middle vss nmos_lvt l=20n nfin=2
Nmn_sink middle bias vss vss nmos_lvt l=40n nfin=8
Cwire middle vss {0.15f*wire_scale}
.ends

.subckt vi_converter_cell13 out enable bias vss
* One band step, 13 bias fins
Nmn_switch out enable middle vss nmos_lvt l=20n nfin=2
Nmn_sink middle bias vss vss nmos_lvt l=40n nfin=13
Cwire middle vss {0.15f*wire_scale}
.ends

.subckt vi_converter_cell26 out enable bias vss
* Two band steps
Nmn_switch out enable middle vss nmos_lvt l=20n nfin=4
Nmn_sink middle bias vss vss nmos_lvt l=40n nfin=26
Cwire middle vss {0.15f*wire_scale}
.ends

.subckt vi_converter_cell52 out enable bias vss
* Four band steps
Nmn_switch out enable middle vss nmos_lvt l=20n nfin=8
Nmn_sink middle bias vss vss nmos_lvt l=40n nfin=52
Cwire middle vss {0.15f*wire_scale}
.ends
