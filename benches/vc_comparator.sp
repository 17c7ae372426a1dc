* Control voltage comparator bench

.param vin_mv=2 code=16
.param pre_mv={vin_mv >= 0 ? -20 : 20}
.param tclk=4n

* Supply
Vdd vdd 0 {vdd}

* Drive the reference clock
Vclk clksrc 0 pulse({vdd} 0 0.5n 25p 25p 1.975n {tclk})
Nmdrvn clk clksrc 0 0 nmos_lvt l=20n nfin=4
Nmdrvp clk clksrc vdd vdd pmos_lvt l=20n nfin=4
Cwclk clk 0 {0.15f*wire_scale}

* Hold vctrl on the loop filter capacitance
* The input moves from pre_mv to vin_mv at 10.5 ns, between two clock edges.
Vset vset 0 pwl(0 {vdd/2+pre_mv*1m} 10.5n {vdd/2+pre_mv*1m} 10.6n {vdd/2+vin_mv*1m})
Rset vset vfilt 10
Cfilt vfilt 0 18.5p
Vkc vfilt vctrl 0

* Divide vref from the supply
Rtop vdd vdiv {100k*res_scale}
Rbot vdiv 0 {100k*res_scale}
Cdec vdiv 0 {2p*cap_scale}
Vkr vdiv vref 0

* Integrate the charge drawn from each source
* One volt across 1 pF is 1 pC. The 1 GOhm shunt only gives the node a DC path.
Fqc 0 qc Vkc 1
Cqc qc 0 1p
Rqc qc 0 1g
Fqr 0 qr Vkr 1
Cqr qr 0 1p
Rqr qr 0 1g

* Drive the trim code through the logic's source resistance
.param t0={floor(code/1)-2*floor(code/2)}
.param t1={floor(code/2)-2*floor(code/4)}
.param t2={floor(code/4)-2*floor(code/8)}
.param t3={floor(code/8)-2*floor(code/16)}
.param t4={floor(code/16)-2*floor(code/32)}
Vtrim0 trim0src 0 {t0*vdd}
Vtrim1 trim1src 0 {t1*vdd}
Vtrim2 trim2src 0 {t2*vdd}
Vtrim3 trim3src 0 {t3*vdd}
Vtrim4 trim4src 0 {t4*vdd}
Rtrim0 trim0src trim0 1k
Rtrim1 trim1src trim1 1k
Rtrim2 trim2src trim2 1k
Rtrim3 trim3src trim3 1k
Rtrim4 trim4src trim4 1k

* Device under test
Xcmp vdd 0 clk vctrl vref trim0 trim1 trim2 trim3 trim4 vc_high vc_comparator

* Load with a logic input
Nmldn ld vc_high 0 0 nmos_lvt l=20n nfin=2
Nmldp ld vc_high vdd vdd pmos_lvt l=20n nfin=2
Cwld ld 0 {0.15f*wire_scale}

.option method=trap
.tran 1p 29n

.control
run

* Read the decision late in the last cycle
meas tran vhigh find v(vc_high) at=28.5n
meas tran vsup find v(vdd) at=28.5n
let half = vsup/2
let bit = vhigh gt half
echo vc_high = $&bit

* Time the first decision after the input step
meas tran tclk_edge when v(clk)=$&half rise=4
meas tran tout_edge when v(vc_high)=$&half cross=last
let delay_ps = (tout_edge - tclk_edge)*1e12
echo delay_ps = $&delay_ps

* Measure kickback over the last full cycle
meas tran qc0 find v(qc) at=24.5n
meas tran qc1 find v(qc) at=28.5n
meas tran qcmax max v(qc) from=24.5n to=28.5n
meas tran qcmin min v(qc) from=24.5n to=28.5n
meas tran qr0 find v(qr) at=24.5n
meas tran qr1 find v(qr) at=28.5n
meas tran qrmax max v(qr) from=24.5n to=28.5n
meas tran qrmin min v(qr) from=24.5n to=28.5n
meas tran vctrl_pp pp v(vctrl) from=24.5n to=28.5n
meas tran vref_pp pp v(vref) from=24.5n to=28.5n
meas tran vref_avg avg v(vref) from=24.5n to=28.5n
let qc_up = abs(qcmax - qc0)*1e3
let qc_down = abs(qcmin - qc0)*1e3
let qr_up = abs(qrmax - qr0)*1e3
let qr_down = abs(qrmin - qr0)*1e3
let q_vctrl_net_ac = (qc1 - qc0)*1e6
let q_vctrl_peak_fc = qc_up*(qc_up ge qc_down) + qc_down*(qc_down gt qc_up)
let vctrl_step_nv = q_vctrl_net_ac/18.5*1e3
let vctrl_pp_uv = vctrl_pp*1e6
let q_vref_net_ac = (qr1 - qr0)*1e6
let q_vref_peak_fc = qr_up*(qr_up ge qr_down) + qr_down*(qr_down gt qr_up)
let vref_pp_uv = vref_pp*1e6
let vref_offset_uv = (vref_avg - half)*1e6
echo q_vctrl_net_ac = $&q_vctrl_net_ac
echo q_vctrl_peak_fc = $&q_vctrl_peak_fc
echo vctrl_step_nv = $&vctrl_step_nv
echo vctrl_pp_uv = $&vctrl_pp_uv
echo q_vref_net_ac = $&q_vref_net_ac
echo q_vref_peak_fc = $&q_vref_peak_fc
echo vref_pp_uv = $&vref_pp_uv
echo vref_offset_uv = $&vref_offset_uv

* Average the supply current
meas tran idd avg i(Vdd) from=24.5n to=28.5n
let idd_ua = -idd*1e6
echo idd_ua = $&idd_ua
.endc

.end
