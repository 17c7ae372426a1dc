* Ring V-to-I converter
.subckt vi_converter vdd vss vctrl vref ibias_vi gain0 gain1 gain2 gain3 gain4 gain5 gain6 gain7
+ offset0 offset1 offset2 offset3 offset4 offset5 offset6 offset7 band0 band1 band2 band3 fast_settle vbn vbp

* Bias input diode, 1.25 uA a fin at 10 uA
* Every copy of it drops 50 mV in a source resistor, which halves the copy error of a
* 15 mV threshold offset against these weak-inversion devices.
Nmn_bias ibias_vi ibias_vi bias_source vss nmos_lvt l=40n nfin=8
Rbias bias_source vss {5k*res_scale}
* Keep about 40 nA in the tails while the bias block passes through its zero-current state.
* Without it the operating point failed at band 14, offset 255 with fast transistors, -40 C and
* R and C at 1.2. The extra 0.4 % reaches the fixed current as well, far inside its corner spread.
Rkeep_bias vdd ibias_vi {10meg*res_scale}

* Offset reference, half of vdd
Rdivide_top vdd half {300k*res_scale}
Rdivide_bottom half vss {300k*res_scale}

* Fixed current, a filtered copy of the bias block's Vgs/R current
* It carries no supply ripple, and the 40 kHz filter keeps the noise and the supply ripple of
* the bias block, the copy diode and the filter resistor out of the ring above the loop
* bandwidth. Without it the ring moved 0.27 % for 10 mV at 10 MHz. The filter settles in about
* 25 us after power-up. The resistor is kept low because operating points and DC sweeps under
* mismatch went wrong or failed with 1 MOhm and more on this node.
* 16 fins copy 20 uA from the 8-fin bias diode
Nmn_fixed_sink fixed_gate ibias_vi fixed_source vss nmos_lvt l=40n nfin=16
Rfixed_sink fixed_source vss {2.5k*res_scale}
* Long channels lower the flicker noise and gm/Id of the copy pair
Nmp_fixed_pass fixed_gate fixed_gate vdd vdd pmos_lvt l=200n nfin=8
Rfixed_filter fixed_gate fixed_filtered {250k*res_scale}
Cfixed_filter fixed_filtered vdd {16p*cap_scale}
* 33/8 of 20 uA, about 83 uA into the band reference
Nmp_fixed_copy band_ref fixed_filtered vdd vdd pmos_lvt l=200n nfin=33

* Supply tracking share, about 20 uA of the band reference current
* A ring at fixed starving current slows as vdd rises. This resistor's share of the current
* rises with vdd and cancels that at every ripple frequency, where the rest of the chain
* would track vdd at 1.2 and overshoot. Sized with the ripple run (10 mV at 10 MHz).
Rtrack vdd band_ref {21.6k*res_scale}

* Offset current, half of vdd across switched binary conductances
* Resistor ratios set the steps, so every step is exact and the DAC is monotonic under device mismatch.
* Each switch is sized with its leg, so its on-resistance is the same share of every leg.
* The 2-LSB leg is always on and keeps the amplifier in control at code 0.
Xhold_offset vdd vss half offset_top ibias_vi offset_gate vi_converter_amplifier
Nmp_offset_pass offset_top offset_gate vdd vdd pmos_lvt l=40n nfin=8
Roffset_keep offset_top vss {2.92meg*res_scale}
Xoffset0 offset_top offset0 vss vi_converter_leg resistance=5.84meg width=1
Xoffset1 offset_top offset1 vss vi_converter_leg resistance=2.92meg width=2
Xoffset2 offset_top offset2 vss vi_converter_leg resistance=1.46meg width=4
Xoffset3 offset_top offset3 vss vi_converter_leg resistance=730k width=8
Xoffset4 offset_top offset4 vss vi_converter_leg resistance=365k width=16
Xoffset5 offset_top offset5 vss vi_converter_leg resistance=182.5k width=32
Xoffset6 offset_top offset6 vss vi_converter_leg resistance=91.25k width=64
Xoffset7 offset_top offset7 vss vi_converter_leg resistance=45.63k width=128

* Offset pole near 1 MHz in the copy's gate
* An offset step then reaches the ring as a ramp of about 200 ns. The low resistance keeps
* its thermal noise under a tenth of the ring's at 1 MHz.
Rpole offset_gate offset_filtered {125k*res_scale}
Cpole offset_filtered vdd {1.28p*cap_scale}
* fast_settle shorts the pole while an N step loads its codes
* Wide to keep the shorted pole near 20 MHz against the large capacitor
Nmn_settle offset_gate fast_settle offset_filtered vss nmos_lvt l=20n nfin=32
* Copied at 9/8, so 255 steps add 16.5 % to the band reference current
Nmp_offset_copy band_ref offset_filtered vdd vdd pmos_lvt l=40n nfin=9

* Band reference diode
* The band sinks and this diode are 80 nm long, which lowers their gm/Id and with it the
* copy error of a threshold offset. 160 nm here and in the DAC copy cost 11 % of the current
* at band 15, offset 255.
Nmn_band_ref band_ref band_ref vss vss nmos_lvt l=80n nfin=56

* Band cells, 10 % apart, base cell always on
* Cell k adds round(40*1.1^k) - round(40*1.1^(k-1)) fins and is switched by band >= k,
* decoded by its own series and parallel switches sized with the cell.
* 10 MOhm ties each node between two series switches to dac, and each sink's drain to vss.
* Left floating between open switches (and, while the bias is dead, an off sink), those nodes
* stopped the operating point from converging at some band codes.
Nmn_band0 dac band_ref vss vss nmos_lvt l=80n nfin=40
* band 1 and up, 4 fins
Nmn_band1 band1_sink band_ref vss vss nmos_lvt l=80n nfin=4
Nmn_band1_s1 dac band3 band1_sink vss nmos_lvt l=20n nfin=4
Nmn_band1_s2 dac band2 band1_sink vss nmos_lvt l=20n nfin=4
Nmn_band1_s3 dac band1 band1_sink vss nmos_lvt l=20n nfin=4
Nmn_band1_s4 dac band0 band1_sink vss nmos_lvt l=20n nfin=4
Cwire_band1_sink band1_sink vss {0.15f*wire_scale}
Rkeep_band1_sink band1_sink vss {10meg*res_scale}
* band 2 and up, 4 fins
Nmn_band2 band2_sink band_ref vss vss nmos_lvt l=80n nfin=4
Nmn_band2_s1 dac band3 band2_sink vss nmos_lvt l=20n nfin=4
Nmn_band2_s2 dac band2 band2_sink vss nmos_lvt l=20n nfin=4
Nmn_band2_s3 dac band1 band2_sink vss nmos_lvt l=20n nfin=4
Cwire_band2_sink band2_sink vss {0.15f*wire_scale}
Rkeep_band2_sink band2_sink vss {10meg*res_scale}
* band 3 and up, 5 fins
Nmn_band3 band3_sink band_ref vss vss nmos_lvt l=80n nfin=5
Nmn_band3_s1 dac band3 band3_sink vss nmos_lvt l=20n nfin=5
Nmn_band3_s2 dac band2 band3_sink vss nmos_lvt l=20n nfin=5
Cwire_band3_m3 band3_m3 vss {0.15f*wire_scale}
Rkeep_band3_m3 band3_m3 dac {10meg*res_scale}
Nmn_band3_s4 dac band1 band3_m3 vss nmos_lvt l=20n nfin=5
Nmn_band3_s5 band3_m3 band0 band3_sink vss nmos_lvt l=20n nfin=5
Cwire_band3_sink band3_sink vss {0.15f*wire_scale}
Rkeep_band3_sink band3_sink vss {10meg*res_scale}
* band 4 and up, 6 fins
Nmn_band4 band4_sink band_ref vss vss nmos_lvt l=80n nfin=6
Nmn_band4_s1 dac band3 band4_sink vss nmos_lvt l=20n nfin=6
Nmn_band4_s2 dac band2 band4_sink vss nmos_lvt l=20n nfin=6
Cwire_band4_sink band4_sink vss {0.15f*wire_scale}
Rkeep_band4_sink band4_sink vss {10meg*res_scale}
* band 5 and up, 5 fins
Nmn_band5 band5_sink band_ref vss vss nmos_lvt l=80n nfin=5
Nmn_band5_s1 dac band3 band5_sink vss nmos_lvt l=20n nfin=5
Cwire_band5_m2 band5_m2 vss {0.15f*wire_scale}
Rkeep_band5_m2 band5_m2 dac {10meg*res_scale}
Nmn_band5_s3 dac band2 band5_m2 vss nmos_lvt l=20n nfin=5
Nmn_band5_s4 band5_m2 band1 band5_sink vss nmos_lvt l=20n nfin=5
Nmn_band5_s5 band5_m2 band0 band5_sink vss nmos_lvt l=20n nfin=5
Cwire_band5_sink band5_sink vss {0.15f*wire_scale}
Rkeep_band5_sink band5_sink vss {10meg*res_scale}
* band 6 and up, 7 fins
Nmn_band6 band6_sink band_ref vss vss nmos_lvt l=80n nfin=7
Nmn_band6_s1 dac band3 band6_sink vss nmos_lvt l=20n nfin=7
Cwire_band6_m2 band6_m2 vss {0.15f*wire_scale}
Rkeep_band6_m2 band6_m2 dac {10meg*res_scale}
Nmn_band6_s3 dac band2 band6_m2 vss nmos_lvt l=20n nfin=7
Nmn_band6_s4 band6_m2 band1 band6_sink vss nmos_lvt l=20n nfin=7
Cwire_band6_sink band6_sink vss {0.15f*wire_scale}
Rkeep_band6_sink band6_sink vss {10meg*res_scale}
* band 7 and up, 7 fins
Nmn_band7 band7_sink band_ref vss vss nmos_lvt l=80n nfin=7
Nmn_band7_s1 dac band3 band7_sink vss nmos_lvt l=20n nfin=7
Cwire_band7_m2 band7_m2 vss {0.15f*wire_scale}
Rkeep_band7_m2 band7_m2 dac {10meg*res_scale}
Nmn_band7_s3 dac band2 band7_m2 vss nmos_lvt l=20n nfin=7
Cwire_band7_m4 band7_m4 vss {0.15f*wire_scale}
Rkeep_band7_m4 band7_m4 dac {10meg*res_scale}
Nmn_band7_s5 band7_m2 band1 band7_m4 vss nmos_lvt l=20n nfin=7
Nmn_band7_s6 band7_m4 band0 band7_sink vss nmos_lvt l=20n nfin=7
Cwire_band7_sink band7_sink vss {0.15f*wire_scale}
Rkeep_band7_sink band7_sink vss {10meg*res_scale}
* band 8 and up, 8 fins
Nmn_band8 band8_sink band_ref vss vss nmos_lvt l=80n nfin=8
Nmn_band8_s1 dac band3 band8_sink vss nmos_lvt l=20n nfin=8
Cwire_band8_sink band8_sink vss {0.15f*wire_scale}
Rkeep_band8_sink band8_sink vss {10meg*res_scale}
* band 9 and up, 8 fins
Nmn_band9 band9_sink band_ref vss vss nmos_lvt l=80n nfin=8
Cwire_band9_m1 band9_m1 vss {0.15f*wire_scale}
Rkeep_band9_m1 band9_m1 dac {10meg*res_scale}
Nmn_band9_s2 dac band3 band9_m1 vss nmos_lvt l=20n nfin=8
Nmn_band9_s3 band9_m1 band2 band9_sink vss nmos_lvt l=20n nfin=8
Nmn_band9_s4 band9_m1 band1 band9_sink vss nmos_lvt l=20n nfin=8
Nmn_band9_s5 band9_m1 band0 band9_sink vss nmos_lvt l=20n nfin=8
Cwire_band9_sink band9_sink vss {0.15f*wire_scale}
Rkeep_band9_sink band9_sink vss {10meg*res_scale}
* band 10 and up, 10 fins
Nmn_band10 band10_sink band_ref vss vss nmos_lvt l=80n nfin=10
Cwire_band10_m1 band10_m1 vss {0.15f*wire_scale}
Rkeep_band10_m1 band10_m1 dac {10meg*res_scale}
Nmn_band10_s2 dac band3 band10_m1 vss nmos_lvt l=20n nfin=10
Nmn_band10_s3 band10_m1 band2 band10_sink vss nmos_lvt l=20n nfin=10
Nmn_band10_s4 band10_m1 band1 band10_sink vss nmos_lvt l=20n nfin=10
Cwire_band10_sink band10_sink vss {0.15f*wire_scale}
Rkeep_band10_sink band10_sink vss {10meg*res_scale}
* band 11 and up, 10 fins
Nmn_band11 band11_sink band_ref vss vss nmos_lvt l=80n nfin=10
Cwire_band11_m1 band11_m1 vss {0.15f*wire_scale}
Rkeep_band11_m1 band11_m1 dac {10meg*res_scale}
Nmn_band11_s2 dac band3 band11_m1 vss nmos_lvt l=20n nfin=10
Nmn_band11_s3 band11_m1 band2 band11_sink vss nmos_lvt l=20n nfin=10
Cwire_band11_m4 band11_m4 vss {0.15f*wire_scale}
Rkeep_band11_m4 band11_m4 dac {10meg*res_scale}
Nmn_band11_s5 band11_m1 band1 band11_m4 vss nmos_lvt l=20n nfin=10
Nmn_band11_s6 band11_m4 band0 band11_sink vss nmos_lvt l=20n nfin=10
Cwire_band11_sink band11_sink vss {0.15f*wire_scale}
Rkeep_band11_sink band11_sink vss {10meg*res_scale}
* band 12 and up, 12 fins
Nmn_band12 band12_sink band_ref vss vss nmos_lvt l=80n nfin=12
Cwire_band12_m1 band12_m1 vss {0.15f*wire_scale}
Rkeep_band12_m1 band12_m1 dac {10meg*res_scale}
Nmn_band12_s2 dac band3 band12_m1 vss nmos_lvt l=20n nfin=12
Nmn_band12_s3 band12_m1 band2 band12_sink vss nmos_lvt l=20n nfin=12
Cwire_band12_sink band12_sink vss {0.15f*wire_scale}
Rkeep_band12_sink band12_sink vss {10meg*res_scale}
* band 13 and up, 12 fins
Nmn_band13 band13_sink band_ref vss vss nmos_lvt l=80n nfin=12
Cwire_band13_m1 band13_m1 vss {0.15f*wire_scale}
Rkeep_band13_m1 band13_m1 dac {10meg*res_scale}
Nmn_band13_s2 dac band3 band13_m1 vss nmos_lvt l=20n nfin=12
Cwire_band13_m3 band13_m3 vss {0.15f*wire_scale}
Rkeep_band13_m3 band13_m3 dac {10meg*res_scale}
Nmn_band13_s4 band13_m1 band2 band13_m3 vss nmos_lvt l=20n nfin=12
Nmn_band13_s5 band13_m3 band1 band13_sink vss nmos_lvt l=20n nfin=12
Nmn_band13_s6 band13_m3 band0 band13_sink vss nmos_lvt l=20n nfin=12
Cwire_band13_sink band13_sink vss {0.15f*wire_scale}
Rkeep_band13_sink band13_sink vss {10meg*res_scale}
* band 14 and up, 14 fins
Nmn_band14 band14_sink band_ref vss vss nmos_lvt l=80n nfin=14
Cwire_band14_m1 band14_m1 vss {0.15f*wire_scale}
Rkeep_band14_m1 band14_m1 dac {10meg*res_scale}
Nmn_band14_s2 dac band3 band14_m1 vss nmos_lvt l=20n nfin=14
Cwire_band14_m3 band14_m3 vss {0.15f*wire_scale}
Rkeep_band14_m3 band14_m3 dac {10meg*res_scale}
Nmn_band14_s4 band14_m1 band2 band14_m3 vss nmos_lvt l=20n nfin=14
Nmn_band14_s5 band14_m3 band1 band14_sink vss nmos_lvt l=20n nfin=14
Cwire_band14_sink band14_sink vss {0.15f*wire_scale}
Rkeep_band14_sink band14_sink vss {10meg*res_scale}
* band 15 and up, 15 fins
Nmn_band15 band15_sink band_ref vss vss nmos_lvt l=80n nfin=15
Cwire_band15_m1 band15_m1 vss {0.15f*wire_scale}
Rkeep_band15_m1 band15_m1 dac {10meg*res_scale}
Nmn_band15_s2 dac band3 band15_m1 vss nmos_lvt l=20n nfin=15
Cwire_band15_m3 band15_m3 vss {0.15f*wire_scale}
Rkeep_band15_m3 band15_m3 dac {10meg*res_scale}
Nmn_band15_s4 band15_m1 band2 band15_m3 vss nmos_lvt l=20n nfin=15
Cwire_band15_m5 band15_m5 vss {0.15f*wire_scale}
Rkeep_band15_m5 band15_m5 dac {10meg*res_scale}
Nmn_band15_s6 band15_m3 band1 band15_m5 vss nmos_lvt l=20n nfin=15
Nmn_band15_s7 band15_m5 band0 band15_sink vss nmos_lvt l=20n nfin=15
Cwire_band15_sink band15_sink vss {0.15f*wire_scale}
Rkeep_band15_sink band15_sink vss {10meg*res_scale}

* DAC current collector
* Wide diode keeps the band switches and sinks in saturation at the top band
Nmp_dac_diode dac dac dac_diode_source vdd pmos_lvt l=40n nfin=192
* Degenerate the DAC copy, 60 mV at the top of band 15 and 14 mV at band 0
* More cost the top band its headroom.
Rdac_diode dac_diode_source vdd {180*res_scale}

* Degenerated pair on vctrl and vref
* Wide low-threshold devices hold the sources high enough to keep the tails saturated
Nmn_pair_ctrl pair_ctrl vctrl source_ctrl vss nmos_slvt l=20n nfin=96
Nmn_pair_ref pair_ref vref source_ref vss nmos_slvt l=20n nfin=96

* Tail sinks of about 15 uA, so a mismatch of the pair's mirrors stays well under the least band current
* The widest gain codes clip at the ends of the control window. Long channels because tail
* conductance adds to the lowest gain.
Nmn_tail_ctrl source_ctrl ibias_vi tail_ctrl_source vss nmos_lvt l=100n nfin=25
Rtail_ctrl tail_ctrl_source vss {3.33k*res_scale}
Nmn_tail_ref source_ref ibias_vi tail_ref_source vss nmos_lvt l=100n nfin=25
Rtail_ref tail_ref_source vss {3.33k*res_scale}

* Matched pair loads hold both drains at the same voltage at vctrl = vref
* Wide enough to leave the input devices saturated at vctrl = vdd - 0.15 V
* Degenerated by 25 mV at 15 uA, as are their copies below, because the pair's mirrors
* decide the ring current at vctrl = vref under mismatch. 50 mV cut the gain at the top of
* the control window by a fifth.
Nmp_load_ctrl pair_ctrl pair_ctrl load_ctrl_source vdd pmos_lvt l=40n nfin=48
Rload_ctrl load_ctrl_source vdd {1.65k*res_scale}
Nmp_load_ref pair_ref pair_ref load_ref_source vdd pmos_lvt l=40n nfin=48
Rload_ref load_ref_source vdd {1.65k*res_scale}

* Degeneration conductance of 0.175 uS a gain step
* A quarter of the first design's 0.7 uS, so that the gains the search bounds keep (2 to 3 GHz/V)
* sit in the middle of the 8-bit code rather than at codes 7 to 47.
* The tails and input devices alone give the lowest gain.
* No current flows in it at vctrl = vref, so a gain step leaves the ring alone there
Xgain0 source_ctrl source_ref gain0 vss vi_converter_degen resistance=5.714meg width=1
Xgain1 source_ctrl source_ref gain1 vss vi_converter_degen resistance=2.857meg width=1
Xgain2 source_ctrl source_ref gain2 vss vi_converter_degen resistance=1.4286meg width=1
Xgain3 source_ctrl source_ref gain3 vss vi_converter_degen resistance=714.3k width=1
Xgain4 source_ctrl source_ref gain4 vss vi_converter_degen resistance=357.1k width=1
Xgain5 source_ctrl source_ref gain5 vss vi_converter_degen resistance=178.6k width=2
Xgain6 source_ctrl source_ref gain6 vss vi_converter_degen resistance=89.29k width=4
Xgain7 source_ctrl source_ref gain7 vss vi_converter_degen resistance=44.64k width=8

* Sum the DAC and pair currents into the NMOS bias diode
* DAC copied at 4/3
Nmp_sum_dac vbn dac sum_dac_source vdd pmos_lvt l=40n nfin=256
Rsum_dac sum_dac_source vdd {135*res_scale}
* Pair difference copied at 4 into the fourfold output diode, so the gain is unchanged and the
* tails add nothing at vctrl = vref
Nmp_sum_pair vbn pair_ctrl sum_pair_source vdd pmos_lvt l=40n nfin=192
Rsum_pair sum_pair_source vdd {412.5*res_scale}
Nmp_return pair_return pair_ref return_source vdd pmos_lvt l=40n nfin=48
Rreturn return_source vdd {1.65k*res_scale}
Nmn_return_diode pair_return pair_return return_diode_source vss nmos_lvt l=40n nfin=24
Rreturn_diode return_diode_source vss {1.65k*res_scale}
Nmn_return_sink vbn pair_return return_sink_source vss nmos_lvt l=40n nfin=96
Rreturn_sink return_sink_source vss {412.5*res_scale}
* Output diode at about 8 uA a fin at the top of band 15
* Four fins where the first design had one, at four times the current, for a quarter of the relative noise
Nmn_out_diode vbn vbn vss vss nmos_lvt l=40n nfin=96
* Keep about 40 nA in the ring while the bias passes through its zero-current state. Without it
* every ring node floated there, and the operating point failed at some codes with fast
* transistors at -40 C. It is under 0.2 % of the least band current.
Rkeep_vbn vdd vbn {10meg*res_scale}

* Copy the sum into the PMOS bias diode
* 96n/144p diodes set the ring ratio to 10/3 against 320n/480p starving devices
Nmn_out_mirror vbp vbn vss vss nmos_lvt l=40n nfin=96
Nmp_out_diode vbp vbp vdd vdd pmos_lvt l=40n nfin=144

* Wire load
Cwire_half half vss {0.15f*wire_scale}
Cwire_fixed_gate fixed_gate vss {0.15f*wire_scale}
Cwire_fixed_filtered fixed_filtered vss {0.15f*wire_scale}
Cwire_offset_top offset_top vss {0.15f*wire_scale}
Cwire_offset_filtered offset_filtered vss {0.15f*wire_scale}
Cwire_band_ref band_ref vss {0.15f*wire_scale}
Cwire_dac dac vss {0.15f*wire_scale}
Cwire_pair_ctrl pair_ctrl vss {0.15f*wire_scale}
Cwire_pair_ref pair_ref vss {0.15f*wire_scale}
Cwire_source_ctrl source_ctrl vss {0.15f*wire_scale}
Cwire_source_ref source_ref vss {0.15f*wire_scale}
Cwire_pair_return pair_return vss {0.15f*wire_scale}
Cwire_vbn vbn vss {0.15f*wire_scale}
Cwire_vbp vbp vss {0.15f*wire_scale}
Cwire_bias_source bias_source vss {0.15f*wire_scale}
Cwire_fixed_source fixed_source vss {0.15f*wire_scale}
Cwire_dac_diode_source dac_diode_source vss {0.15f*wire_scale}
Cwire_sum_dac_source sum_dac_source vss {0.15f*wire_scale}
Cwire_tail_ctrl_source tail_ctrl_source vss {0.15f*wire_scale}
Cwire_tail_ref_source tail_ref_source vss {0.15f*wire_scale}
Cwire_load_ctrl_source load_ctrl_source vss {0.15f*wire_scale}
Cwire_load_ref_source load_ref_source vss {0.15f*wire_scale}
Cwire_sum_pair_source sum_pair_source vss {0.15f*wire_scale}
Cwire_return_source return_source vss {0.15f*wire_scale}
Cwire_return_diode_source return_diode_source vss {0.15f*wire_scale}
Cwire_return_sink_source return_sink_source vss {0.15f*wire_scale}
.ends

* Amplifier holding a resistor's top at a reference
* Output falls when sense is below target, which opens the PMOS pass device.
.subckt vi_converter_amplifier vdd vss target sense ibias out
* Tail of one bias fin, 1.25 uA, degenerated like the bias diode
Nmn_tail tail ibias tail_source vss nmos_lvt l=40n nfin=1
Rtail tail_source vss {40k*res_scale}
* Input pair, sense side drives the mirror diode
Nmn_sense mirror sense tail vss nmos_lvt l=40n nfin=2
Nmn_target out target tail vss nmos_lvt l=40n nfin=2
Nmp_diode mirror mirror vdd vdd pmos_lvt l=40n nfin=1
Nmp_load out mirror vdd vdd pmos_lvt l=40n nfin=1
* Dominant pole at the output, well below the resistor node's
Ccompensate out vdd {50f*cap_scale}
* Rest the output at vdd, so the pass device is off while ibias_vi is zero. Without it the
* output had no DC path whenever the bias passed through its zero-current state, and the
* operating point failed at some codes. It costs under 4 nA of the output.
Rrest out vdd {100meg*res_scale}

* Wire load
Cwire_tail tail vss {0.15f*wire_scale}
Cwire_tail_source tail_source vss {0.15f*wire_scale}
Cwire_mirror mirror vss {0.15f*wire_scale}
Cwire_out out vss {0.15f*wire_scale}
.ends

* Switched offset leg
.subckt vi_converter_leg top enable vss resistance=1meg width=1
* Switch at the bottom, so an open leg carries no current
* RVT, because at ss and 125 C the open LVT switches of the upper legs leaked a few LSB each,
* and their mismatch made steps of -2.6 LSB at codes 64 and 128 in some seeds.
Rleg top middle {resistance*res_scale}
Nmn_switch middle enable vss vss nmos_rvt l=40n nfin={width}

* Wire load
Cwire middle vss {0.15f*wire_scale}
.ends

* Switched gain conductance
.subckt vi_converter_degen a b enable vss resistance=100k width=1
* Switch width set for about 5 % of the first design's resistors, four times lower; kept, so the
* switch is about 1.3 % of these
Nmn_switch a enable middle vss nmos_lvt l=20n nfin={width}
Rdegen middle b {resistance*res_scale}

* Wire load
Cwire middle vss {0.15f*wire_scale}
.ends
