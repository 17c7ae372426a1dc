* Charge pump DC currents and leakage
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
* Sources give the complement, the inverters restore polarity
.param t1=20n t2=40n t3=60n t4=80n t5=120n tr=20p
Vup_n up_n 0 pwl(0 0 {t1} 0 {t1+tr} {vdd} {t2} {vdd} {t2+tr} 0 {t3} 0 {t3+tr} {vdd})
Vdn_n dn_n 0 pwl(0 {vdd} {t1} {vdd} {t1+tr} 0 {t3} 0 {t3+tr} {vdd} {t4} {vdd} {t4+tr} 0)
Ven_s en_s 0 pwl(0 {vdd} {t4} {vdd} {t4+tr} 0)
Xd1 vdd 0 up_n up bench_inv
Xd2 vdd 0 up upb bench_inv
Xd3 vdd 0 dn_n dn bench_inv
Xd4 vdd 0 dn dnb bench_inv
Ren en_s pump_en 1k

* Device under test
Xpump vdd 0 up upb dn dnb pump_en icp0 icp1 icp2 icp3 icp4 icp5 icp6 icp7 ibias_cp vctrl charge_pump

* Driver inverter
.subckt bench_inv vdd vss a y
Nmn y a vss vss nmos_lvt l=20n nfin=4
Nmp y a vdd vdd pmos_lvt l=20n nfin=6
.ends

.tran 5p {t5}

* Current into vctrl from the pump, averaged late in each phase
.meas tran iup avg par('i(Vctrl)') from={t1-5n} to={t1}
.meas tran idn avg par('-i(Vctrl)') from={t2-5n} to={t2}
.meas tran iboth avg par('i(Vctrl)') from={t3-5n} to={t3}
.meas tran ioff avg par('i(Vctrl)') from={t4-5n} to={t4}
.meas tran ileak avg par('i(Vctrl)') from={t5-10n} to={t5}
.meas tran isupply avg par('-i(Vdd)') from={t4-5n} to={t4}

* Report in plain units
.meas tran up_ua param='iup*1e6'
.meas tran dn_ua param='idn*1e6'
.meas tran mismatch_pct param='200*(iup-idn)/(iup+idn)'
.meas tran both_ua param='iboth*1e6'
.meas tran idle_ua param='ioff*1e6'
.meas tran leak_na param='ileak*1e9'
.meas tran supply_ua param='isupply*1e6'
.end
