* Static phase error under device mismatch
* The bench command adds the drawn netlist of the bias, PFD, pump and
* filter for each seed, and lines that set vcontrol, the pump code and the
* sources ref_source, fb_source and pump_en_source. Its charge runs leave
* the filter out, because with vctrl held the filter only leaks, and the
* operating points measure that.
.option method=trap

* Supplies
* vdd feeds the IP, vddb the bench's drivers and loads
Vdd vdd 0 {vdd}
Vbench vddb 0 {vdd}

* Hold vctrl
* The source takes every charge the pump and filter give, so its current
* integrated over a reference cycle is the pump's net charge.
Vhold vctrl 0 {vcontrol}

* Drive ref and fb
* The loop's reference buffer on each, three kit inverters from a 250 MHz sine
* through 1 kOhm. Without the resistor the transient stalled at the first
* inverter in about one run in three at ff.
Rbench_ref ref_source ref_gate 1k
Rbench_fb fb_source fb_gate 1k
Nbench_ref1_n ref_a ref_gate 0 0 nmos_lvt l=20n nfin=1
Nbench_ref1_p ref_a ref_gate vddb vddb pmos_lvt l=20n nfin=2
Nbench_ref2_n ref_b ref_a 0 0 nmos_lvt l=20n nfin=2
Nbench_ref2_p ref_b ref_a vddb vddb pmos_lvt l=20n nfin=3
Nbench_ref3_n ref ref_b 0 0 nmos_lvt l=20n nfin=4
Nbench_ref3_p ref ref_b vddb vddb pmos_lvt l=20n nfin=6
Nbench_fb1_n fb_a fb_gate 0 0 nmos_lvt l=20n nfin=1
Nbench_fb1_p fb_a fb_gate vddb vddb pmos_lvt l=20n nfin=2
Nbench_fb2_n fb_b fb_a 0 0 nmos_lvt l=20n nfin=2
Nbench_fb2_p fb_b fb_a vddb vddb pmos_lvt l=20n nfin=3
Nbench_fb3_n fb fb_b 0 0 nmos_lvt l=20n nfin=4
Nbench_fb3_p fb fb_b vddb vddb pmos_lvt l=20n nfin=6
Cbench_ref_a ref_a 0 {0.15f*wire_scale}
Cbench_ref_b ref_b 0 {0.15f*wire_scale}
Cbench_ref ref 0 {0.15f*wire_scale}
Cbench_fb_a fb_a 0 {0.15f*wire_scale}
Cbench_fb_b fb_b 0 {0.15f*wire_scale}
Cbench_fb fb 0 {0.15f*wire_scale}

* Blocks
* The operating points replace the PFD line by sources that hold up and dn
* low, because the PFD's dynamic state has no operating point of its own.
xbias vdd 0 ibias_cp ibias_vi vref bias
xpfd vdd 0 ref fb up upb dn dnb pfd
xpump vdd 0 up upb dn dnb pump_en icp0 icp1 icp2 icp3 icp4 icp5 icp6 icp7 ibias_cp vctrl charge_pump
xfilter vctrl 0 vdd zeta0 zeta1 vc_preset vref loop_filter

* Static codes
* Damping code 1 and the preset open, each bit through 1 kOhm
Vzeta0 zeta0_drive 0 {vdd}
Rzeta0 zeta0_drive zeta0 1k
Vzeta1 zeta1_drive 0 0
Rzeta1 zeta1_drive zeta1 1k
Vpreset preset_drive 0 0
Rpreset preset_drive vc_preset 1k
Ren pump_en_source pump_en 1k

* Loads
* The V-to-I's bias input, and the unlock detector's inputs, each a one-fin
* inverter as in its flops. Inverters stand in for the detector because the
* run time goes with the device count and its flops never act back on the PFD.
Nbench_vi_load ibias_vi ibias_vi 0 0 nmos_lvt l=40n nfin=8
Nbench_unlock_ref_n unlock_ref ref 0 0 nmos_lvt l=20n nfin=1
Nbench_unlock_ref_p unlock_ref ref vddb vddb pmos_lvt l=20n nfin=1
Nbench_unlock_fb_n unlock_fb fb 0 0 nmos_lvt l=20n nfin=1
Nbench_unlock_fb_p unlock_fb fb vddb vddb pmos_lvt l=20n nfin=1
Nbench_unlock_up_n unlock_up up 0 0 nmos_lvt l=20n nfin=1
Nbench_unlock_up_p unlock_up up vddb vddb pmos_lvt l=20n nfin=1
Nbench_unlock_dn_n unlock_dn dn 0 0 nmos_lvt l=20n nfin=1
Nbench_unlock_dn_p unlock_dn dn vddb vddb pmos_lvt l=20n nfin=1
Cbench_unlock_ref unlock_ref 0 {0.15f*wire_scale}
Cbench_unlock_fb unlock_fb 0 {0.15f*wire_scale}
Cbench_unlock_up unlock_up 0 {0.15f*wire_scale}
Cbench_unlock_dn unlock_dn 0 {0.15f*wire_scale}

* Leakage sense, 1 V a microampere
Hsense leak_sense 0 Vhold 1e6
.end
