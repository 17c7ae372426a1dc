* PFD reset pulse with ref and fb edges together

* Corner, cells and run settings, written by the bench command
.include settings.inc

* Supplies: vdd feeds the PFD and the pump, vddb the bench's buffers
Vdd vdd 0 {vdd}
Vbench vddb 0 {vdd}
.option rshunt=1e12

* Reference and feedback as in the loop: 250 MHz sines squared by three
* inverters each. The sines start at their maximum, so both first rise
* about 1 ns in.
Vreference reference_in 0 SIN({vdd/2} {vdd/2} 250meg 0 0 90)
Vfeedback feedback_in 0 SIN({vdd/2} {vdd/2} 250meg 0 0 90)
Nref_1n ref_a reference_in 0 0 nmos_lvt l=20n nfin=1
Nref_1p ref_a reference_in vddb vddb pmos_lvt l=20n nfin=2
Nref_2n ref_b ref_a 0 0 nmos_lvt l=20n nfin=2
Nref_2p ref_b ref_a vddb vddb pmos_lvt l=20n nfin=3
Nref_3n ref ref_b 0 0 nmos_lvt l=20n nfin=4
Nref_3p ref ref_b vddb vddb pmos_lvt l=20n nfin=6
Nfb_1n fb_a feedback_in 0 0 nmos_lvt l=20n nfin=1
Nfb_1p fb_a feedback_in vddb vddb pmos_lvt l=20n nfin=2
Nfb_2n fb_b fb_a 0 0 nmos_lvt l=20n nfin=2
Nfb_2p fb_b fb_a vddb vddb pmos_lvt l=20n nfin=3
Nfb_3n fb fb_b 0 0 nmos_lvt l=20n nfin=4
Nfb_3p fb fb_b vddb vddb pmos_lvt l=20n nfin=6
Cref_a ref_a 0 {0.15f*wire_scale}
Cref_b ref_b 0 {0.15f*wire_scale}
Cref ref 0 {0.15f*wire_scale}
Cfb_a fb_a 0 {0.15f*wire_scale}
Cfb_b fb_b 0 {0.15f*wire_scale}
Cfb fb 0 {0.15f*wire_scale}

* PFD loaded by the pump and the unlock detector, as in the loop
Xpfd vdd 0 ref fb up upb dn dnb pfd
Xunlock vdd 0 ref fb up dn slip_ref slip_fb unlock_detector
Ibias vdd ibias_cp {bias_cp}
Vcontrol vctrl 0 {control}
Venable enable_drive 0 {vdd}
Renable enable_drive pump_en 1k
Vicp icp_drive 0 {vdd}
Ricp icp_drive icp 1k
Xpump vdd 0 up upb dn dnb pump_en icp icp icp icp icp icp icp 0 ibias_cp vctrl charge_pump
Nslip_ref_n slip_ref_load slip_ref 0 0 nmos_lvt l=20n nfin=1
Nslip_ref_p slip_ref_load slip_ref vddb vddb pmos_lvt l=20n nfin=2
Nslip_fb_n slip_fb_load slip_fb 0 0 nmos_lvt l=20n nfin=1
Nslip_fb_p slip_fb_load slip_fb vddb vddb pmos_lvt l=20n nfin=2

.option method=trap
.control
option numdgt=12
set wr_singlescale
set wr_vecnames
tran 1p 6.5n 0 2p
wrdata pfd.txt v(ref) v(fb) v(up) v(dn)
.endc
.end
