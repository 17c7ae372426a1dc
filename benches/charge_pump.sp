* Charge pump currents, leakage and pulse charge
.param code=128 vc=0.35
.option method=trap

* Supply and control node
Vdd vdd 0 {vdd}
Vctrl vctrl 0 {vc}

* Bias current
* Stands in for the PMOS mirror output of the bias block
Ibias 0 ibias_cp 10u

* Code bits through 1 kOhm
.func bit(k) {floor(code/pow(2,k)) - 2*floor(code/pow(2,k+1))}
Vicp0 icp0_s 0 {vdd*bit(0)}
Vicp1 icp1_s 0 {vdd*bit(1)}
Vicp2 icp2_s 0 {vdd*bit(2)}
Vicp3 icp3_s 0 {vdd*bit(3)}
Vicp4 icp4_s 0 {vdd*bit(4)}
Vicp5 icp5_s 0 {vdd*bit(5)}
Vicp6 icp6_s 0 {vdd*bit(6)}
Vicp7 icp7_s 0 {vdd*bit(7)}
Ricp0 icp0_s icp0 1k
Ricp1 icp1_s icp1 1k
Ricp2 icp2_s icp2 1k
Ricp3 icp3_s icp3 1k
Ricp4 icp4_s icp4 1k
Ricp5 icp5_s icp5 1k
Ricp6 icp6_s icp6 1k
Ricp7 icp7_s icp7 1k

* Phases: up only, dn only, both, neither, then pump off with dn held high
* Each output has its own inverter from a complementary source, so the true
* and complement inputs cross together as they do at the PFD.
.param t1=20n t2=40n t3=60n t4=80n t5=120n tr=20p
Vup_n up_n 0 pwl(0 0 {t1} 0 {t1+tr} {vdd} {t2} {vdd} {t2+tr} 0 {t3} 0 {t3+tr} {vdd})
Vup_p up_p 0 pwl(0 {vdd} {t1} {vdd} {t1+tr} 0 {t2} 0 {t2+tr} {vdd} {t3} {vdd} {t3+tr} 0)
Vdn_n dn_n 0 pwl(0 {vdd} {t1} {vdd} {t1+tr} 0 {t3} 0 {t3+tr} {vdd} {t4} {vdd} {t4+tr} 0)
Vdn_p dn_p 0 pwl(0 0 {t1} 0 {t1+tr} {vdd} {t3} {vdd} {t3+tr} 0 {t4} 0 {t4+tr} {vdd})
Ven_s en_s 0 pwl(0 {vdd} {t4} {vdd} {t4+tr} 0)
Xd1 vdd 0 up_n up bench_inv
Xd2 vdd 0 up_p upb bench_inv
Xd3 vdd 0 dn_n dn bench_inv
Xd4 vdd 0 dn_p dnb bench_inv
Ren en_s pump_en 1k

* Device under test
Xpump vdd 0 up upb dn dnb pump_en icp0 icp1 icp2 icp3 icp4 icp5 icp6 icp7 ibias_cp vctrl charge_pump

* Pulse test
* A second pump sees up and dn together for 50 ps every 4 ns, into the loop
* filter referred to a source at vc. Its supply and bias are kept apart.
.param period=4n width=50p
Vdd_pulse vdd_pulse 0 {vdd}
Ibias_pulse 0 ibias_pulse 10u
Vpulse_n pulse_n 0 pulse({vdd} 0 {period/2} {tr} {tr} {width-tr} {period})
Vpulse_p pulse_p 0 pulse(0 {vdd} {period/2} {tr} {tr} {width-tr} {period})
Xd5 vdd_pulse 0 pulse_n pulse_up bench_inv
Xd6 vdd_pulse 0 pulse_p pulse_upb bench_inv
Xd7 vdd_pulse 0 pulse_n pulse_dn bench_inv
Xd8 vdd_pulse 0 pulse_p pulse_dnb bench_inv
Xpulse vdd_pulse 0 pulse_up pulse_upb pulse_dn pulse_dnb vdd_pulse icp0 icp1 icp2 icp3 icp4 icp5 icp6 icp7 ibias_pulse pulse_out charge_pump
Vsense pulse_out pulse_vctrl 0
Vfilter filter_ref 0 {vc}
Rzero pulse_vctrl filter_mid {4k*res_scale}
Cmain filter_mid filter_ref {17p*cap_scale}
Cripple pulse_vctrl filter_ref {1.55p*cap_scale}
* Sets the DC level only, its time constant is far beyond the run
Rhold pulse_vctrl filter_ref 10meg

* Driver inverter
.subckt bench_inv vdd vss a y
Nmn y a vss vss nmos_lvt l=20n nfin=4
Nmp y a vdd vdd pmos_lvt l=20n nfin=6
.ends

.tran 2p {t5}

* Current into vctrl from the pump, averaged late in each phase
.meas tran iup avg par('i(Vctrl)') from={t1-5n} to={t1}
.meas tran idn avg par('-i(Vctrl)') from={t2-5n} to={t2}
.meas tran iboth avg par('i(Vctrl)') from={t3-5n} to={t3}
.meas tran ioff avg par('i(Vctrl)') from={t4-5n} to={t4}
.meas tran ileak avg par('i(Vctrl)') from={t5-10n} to={t5}
.meas tran isupply avg par('-i(Vdd)') from={t4-5n} to={t4}

* Net pulse charge over the last 20 cycles
.meas tran qpulse integ par('i(Vsense)') from={t5-20*period} to={t5}
.meas tran vpulse find v(pulse_vctrl) at={t5}

* Report in plain units
.meas tran up_ua param='iup*1e6'
.meas tran dn_ua param='idn*1e6'
.meas tran mismatch_pct param='200*(iup-idn)/(iup+idn)'
.meas tran both_ua param='iboth*1e6'
.meas tran idle_ua param='ioff*1e6'
.meas tran leak_na param='ileak*1e9'
.meas tran supply_ua param='isupply*1e6'
.meas tran pulse_charge_fc param='qpulse/20*1e15'
.meas tran pulse_vctrl_v param='vpulse'
.end
