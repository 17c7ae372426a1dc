* Behavioural loop blocks
* Development aids only: ideal sources, XSPICE gates and B-sources stand in
* for the transistor blocks while the loop bench is brought up. The sign-off
* deck never includes this file.

.model bhv_adc adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1p fall_delay=1p)
.model bhv_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p)
.model bhv_dff d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p)
.model bhv_and d_and(rise_delay=40p fall_delay=5p)
.model bhv_high d_pullup
.model bhv_low d_pulldown

* Bias sources
.subckt bias vdd vss ibias_cp ibias_vi vref
Icp vdd ibias_cp 10u
Ivi vdd ibias_vi 10u
Evref vref_src vss vdd vss 0.5
Rvref vref_src vref 50k
Cvref vref vss 2p
.ends bias

* Reset-type PFD
.subckt pfd vdd vss ref fb up upb dn dnb
aadc [ref fb] [ref_d fb_d] bhv_adc
ahigh one bhv_high
alow zero bhv_low
aup one ref_d zero reset up_d upb_d bhv_dff
adn one fb_d zero reset dn_d dnb_d bhv_dff
areset [up_d dn_d] reset bhv_and
adac [up_d upb_d dn_d dnb_d] [up upb dn dnb] bhv_dac
.ends pfd

* Unlock detector outputs held low
.subckt unlock_detector vdd vss ref fb up dn slip_ref slip_fb
Rref slip_ref vss 1k
Rfb slip_fb vss 1k
.ends unlock_detector

* Comparator
.subckt vc_comparator vdd vss clk vctrl vref vc_high
Bcompare vc_high vss V=vdd/2*(1+tanh(200*(v(vctrl)-v(vref))))
.ends vc_comparator

* Charge pump
.subckt charge_pump vdd vss up upb dn dnb pump_en icp0 icp1 icp2 icp3 icp4 icp5 icp6 icp7 ibias_cp vctrl
Rbias ibias_cp vss 30k
Bpump vss vctrl I=1u*(u(v(icp0)-vdd/2)+2*u(v(icp1)-vdd/2)+4*u(v(icp2)-vdd/2)+8*u(v(icp3)-vdd/2)
+ +16*u(v(icp4)-vdd/2)+32*u(v(icp5)-vdd/2)+64*u(v(icp6)-vdd/2)+128*u(v(icp7)-vdd/2))
+ *u(v(pump_en)-vdd/2)*(v(up)-v(dn))/vdd
.ends charge_pump

* Loop filter
.subckt loop_filter vctrl vss vdd zeta0 zeta1 vc_preset vref
Bresistor vctrl middle I=(v(vctrl)-v(middle))/(res_scale*(3k+1k*u(v(zeta0)-vdd/2)+2k*u(v(zeta1)-vdd/2)))
Cmain middle vss {17p*cap_scale}
Cshunt vctrl vss {17p/11*cap_scale}
.ends loop_filter

* V-to-I as a frequency command on vbn, in GHz
.subckt vi_converter vdd vss vctrl vref ibias_vi gain0 gain1 gain2 gain3 gain4 gain5 gain6 gain7
+ offset0 offset1 offset2 offset3 offset4 offset5 offset6 offset7 band0 band1 band2 vbn vbp
Rbias ibias_vi vss 30k
Bfrequency vbn vss V=1.4+0.5*(u(v(band0)-vdd/2)+2*u(v(band1)-vdd/2)+4*u(v(band2)-vdd/2))
+ +0.7/255*(u(v(offset0)-vdd/2)+2*u(v(offset1)-vdd/2)+4*u(v(offset2)-vdd/2)+8*u(v(offset3)-vdd/2)
+ +16*u(v(offset4)-vdd/2)+32*u(v(offset5)-vdd/2)+64*u(v(offset6)-vdd/2)+128*u(v(offset7)-vdd/2))
+ +2.75/128*(u(v(gain0)-vdd/2)+2*u(v(gain1)-vdd/2)+4*u(v(gain2)-vdd/2)+8*u(v(gain3)-vdd/2)
+ +16*u(v(gain4)-vdd/2)+32*u(v(gain5)-vdd/2)+64*u(v(gain6)-vdd/2)+128*u(v(gain7)-vdd/2))*(v(vctrl)-v(vref))
Rvbp vbp vss 1k
.ends vi_converter

* Ring as a phase integrator
.subckt ring vdd vss vbn vbp p0 p1 p2
Bphase vss phase I=v(vbn)*(time > 1e-13 ? 1 : 0)
Cphase phase vss 1n
Rphase phase vss 1e12
Bp0 p0 vss V=vdd/2*(1+tanh(8*sin(6.2831853*v(phase))))
Bp1 p1 vss V=vdd/2*(1+tanh(8*sin(6.2831853*(v(phase)-1/3))))
Bp2 p2 vss V=vdd/2*(1+tanh(8*sin(6.2831853*(v(phase)-2/3))))
.ends ring

* Buffers
.subckt restore_buffer vdd vss in out
Bbuffer out vss V=vdd/2*(1+tanh(40*(v(in)-vdd/2)))
.ends restore_buffer

.subckt output_buffer vdd vss in out
Bbuffer out vss V=vdd/2*(1+tanh(40*(v(in)-vdd/2)))
.ends output_buffer

* Dividers, the counter fixed at eight
.model bhv_half d_fdiv(div_factor=2 high_cycles=1)
.model bhv_eighth d_fdiv(div_factor=8 high_cycles=4)
.subckt div2_tspc vdd vss clk q
aadc [clk] [clk_d] bhv_adc
adivide clk_d q_d bhv_half
adac [q_d] [q] bhv_dac
.ends div2_tspc

.subckt div_counter vdd vss clk sel0 sel1 sel2 fb
aadc [clk] [clk_d] bhv_adc
adivide clk_d fb_d bhv_eighth
adac [fb_d] [fb] bhv_dac
.ends div_counter

* Detector front end as buffers
.subckt sample_delay vdd vss in dly0 dly1 dly2 dly3 dly4 out
Bdelay out vss V=v(in)
.ends sample_delay

.subckt phase_sampler vdd vss clk p0 p1 p2 s0 s1 s2
Rs0 s0 vss 1k
Rs1 s1 vss 1k
Rs2 s2 vss 1k
.ends phase_sampler
