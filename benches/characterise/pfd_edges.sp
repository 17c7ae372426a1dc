* PFD reset pulse with ref and fb together, then each input's edge alone

* Corner, cells and run settings, written by the bench command
.include settings.inc

* Supplies: vdd feeds the PFD and the pump, vddb the bench's buffers. The
* sources carry DC values, which the held runs that follow the transient take.
Vdd vdd 0 DC {vdd}
Vbench vddb 0 DC {vdd}
.option rshunt=1e12

* Reference and feedback as clock edges of 20 ps, squared by three inverters
* each as in the loop, every 2 ns. Both reach the PFD together near 1 and 3 ns,
* and the second of these gives the reset pulse. Near 5 ns the feedback comes
* 0.8 ns after the reference, so that each input's path switches alone.
Vreference reference_in 0 DC 0 PULSE({vdd} 0 0.9n 20p 20p 0.98n 2n)
Vfeedback feedback_in 0 DC 0 PWL(0 {vdd} 0.9n {vdd} 0.92n 0 1.9n 0 1.92n {vdd} 2.9n {vdd} 2.92n 0 3.9n 0
+ 3.92n {vdd} 5.7n {vdd} 5.72n 0)
Nref_1n reference_a reference_in 0 0 nmos_lvt l=20n nfin=1
Nref_1p reference_a reference_in vddb vddb pmos_lvt l=20n nfin=2
Nref_2n reference_b reference_a 0 0 nmos_lvt l=20n nfin=2
Nref_2p reference_b reference_a vddb vddb pmos_lvt l=20n nfin=3
Nref_3n ref reference_b 0 0 nmos_lvt l=20n nfin=4
Nref_3p ref reference_b vddb vddb pmos_lvt l=20n nfin=6
Nfb_1n fb_a feedback_in 0 0 nmos_lvt l=20n nfin=1
Nfb_1p fb_a feedback_in vddb vddb pmos_lvt l=20n nfin=2
Nfb_2n fb_b fb_a 0 0 nmos_lvt l=20n nfin=2
Nfb_2p fb_b fb_a vddb vddb pmos_lvt l=20n nfin=3
Nfb_3n fb fb_b 0 0 nmos_lvt l=20n nfin=4
Nfb_3p fb fb_b vddb vddb pmos_lvt l=20n nfin=6
Cref_a reference_a 0 {0.15f*wire_scale}
Cref_b reference_b 0 {0.15f*wire_scale}
Cref ref 0 {0.15f*wire_scale}
Cfb_a fb_a 0 {0.15f*wire_scale}
Cfb_b fb_b 0 {0.15f*wire_scale}
Cfb fb 0 {0.15f*wire_scale}

* PFD loaded by the pump and the unlock detector, as in the loop. One inverter
* of four and six fins on ref stands for the comparator's clock input and the
* sample delay's input, whose own devices would double the run's time.
Xpfd vdd 0 ref fb up upb dn dnb pfd
Xunlock vdd 0 ref fb up dn slip_ref slip_fb unlock_detector
Ibias vdd ibias_cp DC {bias_cp}
Cbias ibias_cp 0 {0.15f*wire_scale}
Vcontrol vctrl 0 DC {control}
Venable enable_drive 0 DC {vdd}
Renable enable_drive pump_en 1k
Vicp icp_drive 0 DC {vdd}
Ricp icp_drive icp 1k
Xpump vdd 0 up upb dn dnb pump_en icp icp icp icp icp icp icp 0 ibias_cp vctrl charge_pump
Nslip_ref_n slip_ref_load slip_ref 0 0 nmos_lvt l=20n nfin=1
Nslip_ref_p slip_ref_load slip_ref vddb vddb pmos_lvt l=20n nfin=2
Nslip_fb_n slip_fb_load slip_fb 0 0 nmos_lvt l=20n nfin=1
Nslip_fb_p slip_fb_load slip_fb vddb vddb pmos_lvt l=20n nfin=2
Nref_load_n ref_load ref 0 0 nmos_lvt l=20n nfin=4
Nref_load_p ref_load ref vddb vddb pmos_lvt l=20n nfin=6
Cslip_ref_load slip_ref_load 0 {0.15f*wire_scale}
Cslip_fb_load slip_fb_load 0 {0.15f*wire_scale}
Cref_load ref_load 0 {0.15f*wire_scale}

.option method=trap
.control
option numdgt=12
set wr_singlescale
set wr_vecnames
* Keep the second and third cycles, whose nodes start from a whole cycle
tran 1p 6.3n 2.5n 2p
wrdata edges.txt allv
.endc
.end
