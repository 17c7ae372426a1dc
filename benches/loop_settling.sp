* Closed loop settling run, fitted oscillator, N = 16
*
* The blocks around the pump on transistors, with the oscillator and
* dividers behavioural and fitted to the transistor loop deck at this corner
* (benches/loop.sp with the pump off). The bench command runs this deck with
* settings.inc beside it, which holds the code drivers, the fit and the
* reference's start, and the initial conditions.

.include settings.inc

* Supplies
Vdd vdd 0 {vdd}
Vbench vddb 0 {vdd}

* Reference, 250 MHz, as in the transistor loop deck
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
xdelay vdd 0 ref dly0 dly1 dly2 dly3 dly4 sample_clock sample_delay

* Fitted oscillator and dividers
* The phase in ring cycles integrates the fitted frequency, and fb rises
* each time it passes a multiple of the ratio, first at fit_first_feedback.
Bfit_phase 0 fit_phase I=1e-9*(fit_frequency + fit_gain*(v(vctrl) - fit_control))*(time > 0 ? 1 : 0)
Cfit_phase fit_phase 0 1n
Rfit_phase fit_phase 0 1e15
Bfit_divider fit_divided 0 V={vdd/2}*(1 + tanh(12*sin(6.283185307*(v(fit_phase)/fit_ratio
+ - fit_first_feedback*fit_frequency/fit_ratio))))
Nfit1n fit_feedback_b fit_divided 0 0 nmos_lvt l=20n nfin=2
Nfit1p fit_feedback_b fit_divided vddb vddb pmos_lvt l=20n nfin=3
Nfit2n fb fit_feedback_b 0 0 nmos_lvt l=20n nfin=4
Nfit2p fb fit_feedback_b vddb vddb pmos_lvt l=20n nfin=6
Cfit_feedback_b fit_feedback_b 0 {0.15f*wire_scale}
Cfit_feedback fb 0 {0.15f*wire_scale}

* Loads on the sampling clock and the logic inputs
Nload_sample_n sample_clock_load sample_clock 0 0 nmos_lvt l=20n nfin=2
Nload_sample_p sample_clock_load sample_clock vddb vddb pmos_lvt l=20n nfin=2
Nload_slip_ref_n slip_ref_load slip_ref 0 0 nmos_lvt l=20n nfin=1
Nload_slip_ref_p slip_ref_load slip_ref vddb vddb pmos_lvt l=20n nfin=2
Nload_slip_fb_n slip_fb_load slip_fb 0 0 nmos_lvt l=20n nfin=1
Nload_slip_fb_p slip_fb_load slip_fb vddb vddb pmos_lvt l=20n nfin=2
Nload_vc_high_n vc_high_load vc_high 0 0 nmos_lvt l=20n nfin=1
Nload_vc_high_p vc_high_load vc_high vddb vddb pmos_lvt l=20n nfin=2
Cload_sample sample_clock_load 0 {0.15f*wire_scale}
Cload_slip_ref slip_ref_load 0 {0.15f*wire_scale}
Cload_slip_fb slip_fb_load 0 {0.15f*wire_scale}
Cload_vc_high vc_high_load 0 {0.15f*wire_scale}

* Solver
.option rshunt=1e12 itl4=500
.end
