* Closed loop on transistors, N = 16
*
* Every analog block on transistors, loaded by its next stage. The bench
* command runs this deck with settings.inc beside it, which holds the code
* drivers, pump_en's rise, the reference's start and phase step, and the
* initial conditions. To run it by hand at one corner, rerun the deck.sp that
* `signoff sim signoff/pll.toml loop` leaves in a run folder.

.include settings.inc

* Supplies
* vdd feeds the IP and is measured, vddb feeds the bench's own drivers
Vdd vdd 0 {vdd}
Vbench vddb 0 {vdd}

* Reference, 250 MHz
* A sine squared by three inverters gives 15 to 20 ps edges without the
* corners of a pulse source, which stalled the transient. The sine holds its
* maximum until reference_start, so ref rises 1 ns after it and every 4 ns on.
* The phase step moves the reference earlier by reference_step, smoothed over
* 20 ps at a maximum of the sine, where it barely moves the waveform.
Breference reference_in 0 V={vdd/2}*(1 + (time < reference_start ? 1 :
+ cos(6.283185307*250e6*(time - reference_start + reference_step*0.5*(1 + tanh((time - step_time)/20p))))))
Nref1n reference_a reference_in 0 0 nmos_lvt l=20n nfin=1
Nref1p reference_a reference_in vddb vddb pmos_lvt l=20n nfin=2
Nref2n reference_b reference_a 0 0 nmos_lvt l=20n nfin=2
Nref2p reference_b reference_a vddb vddb pmos_lvt l=20n nfin=3
Nref3n ref reference_b 0 0 nmos_lvt l=20n nfin=4
Nref3p ref reference_b vddb vddb pmos_lvt l=20n nfin=6
Cref_a reference_a 0 {0.15f*wire_scale}
Cref_b reference_b 0 {0.15f*wire_scale}
Cref ref 0 {0.15f*wire_scale}

* Bias, phase detection and pump
xbias vdd 0 ibias_cp ibias_vi vref bias
xpfd vdd 0 ref fb up upb dn dnb pfd
xunlock vdd 0 ref fb up dn slip_ref slip_fb unlock_detector
xcomparator vdd 0 ref vctrl vref trim0 trim1 trim2 trim3 trim4 vc_high vc_comparator
xpump vdd 0 up upb dn dnb pump_en0 icp0 icp1 icp2 icp3 icp4 icp5 icp6 icp7 ibias_cp vctrl charge_pump
xfilter vctrl 0 vdd zeta0 zeta1 vc_preset0 vref loop_filter

* Oscillator and output path
xvi vdd 0 vctrl vref ibias_vi gain0 gain1 gain2 gain3 gain4 gain5 gain6 gain7
+ offset0 offset1 offset2 offset3 offset4 offset5 offset6 offset7 band0 band1 band2 band3 fast_settle0
+ vbn vbp vi_converter
xring vdd 0 vbn vbp p0 p1 p2 ring
xout vdd 0 p0 tile output_buffer
Ctile tile 0 20f

* Feedback divider, N = 2(sel + 4)
xrestore vdd 0 p0 div_clock restore_buffer
xdiv2 vdd 0 div_clock div2_out div2_tspc
xcounter vdd 0 div2_out sel0 sel1 sel2 fb div_counter

* Jitter detector's sampling path
xdelay vdd 0 ref dly0 dly1 dly2 dly3 dly4 sample_clock sample_delay
xsampler vdd 0 sample_clock p0 p1 p2 s0 s1 s2 phase_sampler

* Logic inputs as loads
* One small inverter each, the size of the logic's synchroniser input
Nload_slip_ref_n slip_ref_load slip_ref 0 0 nmos_lvt l=20n nfin=1
Nload_slip_ref_p slip_ref_load slip_ref vddb vddb pmos_lvt l=20n nfin=2
Nload_slip_fb_n slip_fb_load slip_fb 0 0 nmos_lvt l=20n nfin=1
Nload_slip_fb_p slip_fb_load slip_fb vddb vddb pmos_lvt l=20n nfin=2
Nload_vc_high_n vc_high_load vc_high 0 0 nmos_lvt l=20n nfin=1
Nload_vc_high_p vc_high_load vc_high vddb vddb pmos_lvt l=20n nfin=2
Nload_s0_n s0_load s0 0 0 nmos_lvt l=20n nfin=1
Nload_s0_p s0_load s0 vddb vddb pmos_lvt l=20n nfin=2
Nload_s1_n s1_load s1 0 0 nmos_lvt l=20n nfin=1
Nload_s1_p s1_load s1 vddb vddb pmos_lvt l=20n nfin=2
Nload_s2_n s2_load s2 0 0 nmos_lvt l=20n nfin=1
Nload_s2_p s2_load s2 vddb vddb pmos_lvt l=20n nfin=2
Cload_slip_ref slip_ref_load 0 {0.15f*wire_scale}
Cload_slip_fb slip_fb_load 0 {0.15f*wire_scale}
Cload_vc_high vc_high_load 0 {0.15f*wire_scale}
Cload_s0 s0_load 0 {0.15f*wire_scale}
Cload_s1 s1_load 0 {0.15f*wire_scale}
Cload_s2 s2_load 0 {0.15f*wire_scale}

* Solver
* 1 TOhm from every node to ground cleared a stalled oscillator run at ff,
* and 500 iterations a time point let a stalled settling run through.
.option rshunt=1e12 itl4=500
.end
