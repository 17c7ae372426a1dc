* Leakage into vctrl, pump off
*
* The pump at its largest code is turned off after the operating point and
* the filter's switches are open, with vctrl forced by Vforce. settings.inc
* holds the code drivers and the forced voltage.

.include settings.inc

Vdd vdd 0 {vdd}
Vbench vddb 0 {vdd}

xbias vdd 0 ibias_cp ibias_vi vref bias
xpump vdd 0 up upb dn dnb pump_en0 icp0 icp1 icp2 icp3 icp4 icp5 icp6 icp7 ibias_cp vctrl charge_pump
xfilter vctrl 0 vdd zeta0 zeta1 vc_preset0 vref loop_filter
Vforce vctrl 0 {vctrl_forced}

* Hold up and dn low through 1 kOhm, as the other loop decks drive their inputs
Rup up 0 1k
Rupb upb vddb 1k
Rdn dn 0 1k
Rdnb dnb vddb 1k
Cup up 0 {0.15f*wire_scale}
Cupb upb 0 {0.15f*wire_scale}
Cdn dn 0 {0.15f*wire_scale}
Cdnb dnb 0 {0.15f*wire_scale}

* V-to-I input load on the bias
Nvi_load ibias_vi ibias_vi 0 0 nmos_lvt l=40n nfin=8

* Turn the pump off after the operating point, which converges with it on
Vpump_en pump_en0_drive 0 PWL(0 {vdd} 1n {vdd} 1.02n 0)
Rpump_en pump_en0_drive pump_en0 1k

.option rshunt=1e12
.end
