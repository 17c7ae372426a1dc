* Charge pump currents, match and leakage over the control window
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

* Short pulses: up alone, dn alone, then both, each 400 ps
* The balance loop holds the source bias over a pulse this short, as it does
* over a reset pulse in the loop. A long one-sided pulse would let dummy
* drift and the amplifier move vbp, which the loop never sees in lock.
.param tup=2n tdn=3.5n tboth=5n toff=6.5n tend=9.5n width=400p tr=20p
Vup_n up_n 0 pwl(0 0 {tup} 0 {tup+tr} {vdd} {tup+width} {vdd} {tup+width+tr} 0
+ {tboth} 0 {tboth+tr} {vdd} {tboth+width} {vdd} {tboth+width+tr} 0)
Vup_p up_p 0 pwl(0 {vdd} {tup} {vdd} {tup+tr} 0 {tup+width} 0 {tup+width+tr} {vdd}
+ {tboth} {vdd} {tboth+tr} 0 {tboth+width} 0 {tboth+width+tr} {vdd})
Vdn_n dn_n 0 pwl(0 0 {tdn} 0 {tdn+tr} {vdd} {tdn+width} {vdd} {tdn+width+tr} 0
+ {tboth} 0 {tboth+tr} {vdd} {tboth+width} {vdd} {tboth+width+tr} 0)
Vdn_p dn_p 0 pwl(0 {vdd} {tdn} {vdd} {tdn+tr} 0 {tdn+width} 0 {tdn+width+tr} {vdd}
+ {tboth} {vdd} {tboth+tr} 0 {tboth+width} 0 {tboth+width+tr} {vdd})
Ven_s en_s 0 pwl(0 {vdd} {toff} {vdd} {toff+tr} 0)

* Each output has its own inverter from a complementary source, so the true
* and complement inputs cross together as they do at the PFD.
Xd1 vdd 0 up_p up bench_inv
Xd2 vdd 0 up_n upb bench_inv
Xd3 vdd 0 dn_p dn bench_inv
Xd4 vdd 0 dn_n dnb bench_inv
Ren en_s pump_en 1k

* Device under test
Xpump vdd 0 up upb dn dnb pump_en icp0 icp1 icp2 icp3 icp4 icp5 icp6 icp7 ibias_cp vctrl charge_pump

* Driver inverter
.subckt bench_inv vdd vss a y
Nmn y a vss vss nmos_lvt l=20n nfin=4
Nmp y a vdd vdd pmos_lvt l=20n nfin=6
.ends

.control
set num_threads=1
let vdd_now = @vdd[dc]
compose codes values 96 136 200 255
let window = vdd_now - 0.3
let worst_pct = 0
let leak_max_na = 0
let compliance_pct = 0
let low_ua = 0
let middle_ua = 1
let high_ua = 0
let c = 0
while c < length(codes)
  let v = 0
  while v < 3
    let code_now = codes[c]
    let vc_now = 0.15 + window*(v/2)
    alterparam code = $&code_now
    alterparam vc = $&vc_now
    reset
    tran 2p 9.5n
    meas tran iup avg i(Vctrl) from=2.22n to=2.4n
    meas tran idn avg i(Vctrl) from=3.72n to=3.9n
    meas tran iboth avg i(Vctrl) from=5.22n to=5.4n
    meas tran ileak avg i(Vctrl) from=8.5n to=9.5n
    let up_ua = iup*1e6
    let dn_ua = -idn*1e6
    if v eq 0
      let low_ua = up_ua
    end
    if v eq 1
      let middle_ua = up_ua
    end
    if v eq 2
      let high_ua = up_ua
    end
    let match_pct = 200*(iup+idn)/(iup-idn)
    let net_ua = iboth*1e6
    let leak_na = ileak*1e9
    echo "code $&code_now vctrl $&vc_now: up $&up_ua uA, dn $&dn_ua uA, match $&match_pct %, both $&net_ua uA, off $&leak_na nA"
    if abs(match_pct) > worst_pct
      let worst_pct = abs(match_pct)
    end
    if abs(leak_na) > leak_max_na
      let leak_max_na = abs(leak_na)
    end
    let v = v + 1
  end
  * Current at the window's ends against the middle, after the amplifier has matched them
  let low_pct = 100*(low_ua/middle_ua - 1)
  let high_pct = 100*(high_ua/middle_ua - 1)
  echo "code $&code_now: up current $&low_pct % at the bottom of the window and $&high_pct % at the top, against the middle"
  if abs(low_pct) > compliance_pct
    let compliance_pct = abs(low_pct)
  end
  if abs(high_pct) > compliance_pct
    let compliance_pct = abs(high_pct)
  end
  let c = c + 1
end
echo "match_worst_pct = $&worst_pct"
echo "leak_max_na = $&leak_max_na"
echo "compliance_worst_pct = $&compliance_pct"
.endc
.end
