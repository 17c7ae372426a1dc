* Loop's analog part, for the operating point
*
* Bias, pump with up and dn held off, filter, V-to-I, ring and buffers, with
* gate loads in place of the digital blocks. Its operating point converges
* where the whole loop's does not, and starts the loop runs. settings.inc
* holds the code drivers and vctrl_start.

.include settings.inc

Vdd vdd 0 {vdd}
Vbench vddb 0 {vdd}

xbias vdd 0 ibias_cp ibias_vi vref bias
xpump vdd 0 up upb dn dnb pump_en0 icp0 icp1 icp2 icp3 icp4 icp5 icp6 icp7 ibias_cp vctrl charge_pump
xfilter vctrl 0 vdd zeta0 zeta1 vc_preset0 vref loop_filter
xvi vdd 0 vctrl vref ibias_vi gain0 gain1 gain2 gain3 gain4 gain5 gain6 gain7
+ offset0 offset1 offset2 offset3 offset4 offset5 offset6 offset7 band0 band1 band2 band3 fast_settle0
+ vbn vbp vi_converter
xring vdd 0 vbn vbp p0 p1 p2 ring
xout vdd 0 p0 tile output_buffer
Ctile tile 0 20f
xrestore vdd 0 p0 div_clock restore_buffer

* Pump inputs held off through 1 kOhm
Vstub_up stub_up 0 0
Rstub_up stub_up up 1k
Vstub_dn stub_dn 0 0
Rstub_dn stub_dn dn 1k
Vstub_upb stub_upb 0 {vdd}
Rstub_upb stub_upb upb 1k
Vstub_dnb stub_dnb 0 {vdd}
Rstub_dnb stub_dnb dnb 1k

* Gate loads of the divider and sampler inputs
Nstub_divider_n stub_divider div_clock 0 0 nmos_lvt l=20n nfin=4
Nstub_divider_p stub_divider div_clock vddb vddb pmos_lvt l=20n nfin=4
Nstub_sampler0_n stub_sampler0 p0 0 0 nmos_lvt l=20n nfin=1
Nstub_sampler0_p stub_sampler0 p0 vddb vddb pmos_lvt l=20n nfin=2
Nstub_sampler1_n stub_sampler1 p1 0 0 nmos_lvt l=20n nfin=1
Nstub_sampler1_p stub_sampler1 p1 vddb vddb pmos_lvt l=20n nfin=2
Nstub_sampler2_n stub_sampler2 p2 0 0 nmos_lvt l=20n nfin=1
Nstub_sampler2_p stub_sampler2 p2 vddb vddb pmos_lvt l=20n nfin=2
Cstub_divider stub_divider 0 {0.15f*wire_scale}
Cstub_sampler0 stub_sampler0 0 {0.15f*wire_scale}
Cstub_sampler1 stub_sampler1 0 {0.15f*wire_scale}
Cstub_sampler2 stub_sampler2 0 {0.15f*wire_scale}

* Hold vctrl at its start
Vhold vctrl 0 {vctrl_start}

* Shunt every node with 10 GOhm, as the oscillator deck does. With 1 TOhm the
* operating point at ff failed after the V-to-I gained its filtered fixed current.
.option rshunt=1e10
.end
