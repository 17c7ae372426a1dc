* Unlock detector bench
.param tedge=25p

* Supply
Vdd vdd 0 {vdd}
Vss vss 0 0
* Supply the detector of the zero-offset case on its own
Vddud vddud 0 {vdd}

* Clock through a kit inverter, rising edges at 1, 5, 9 and 13 ns plus delay.
* skip=1 drops the edge at 5 ns.
.subckt ud_clock vdd out params: delay=0 skip=0
Vs s 0 pwl(0 {vdd}
+ {1n+delay} {vdd} {1n+delay+tedge} 0 {3n+delay} 0 {3n+delay+tedge} {vdd}
+ {5n+delay} {vdd} {5n+delay+tedge} {vdd*skip} {7n+delay} {vdd*skip} {7n+delay+tedge} {vdd}
+ {9n+delay} {vdd} {9n+delay+tedge} 0 {11n+delay} 0 {11n+delay+tedge} {vdd}
+ {13n+delay} {vdd} {13n+delay+tedge} 0 {15n+delay} 0 {15n+delay+tedge} {vdd})
Nmp1 out s vdd vdd pmos_lvt l=20n nfin=4
Nmn1 out s 0 0 nmos_lvt l=20n nfin=4
.ends ud_clock

* PFD and detector with the pump switch gates as load
.subckt ud_case vdd vddud vss ref fb slip_ref slip_fb
Xpfd vdd vss ref fb up upb dn dnb pfd
Xud vddud vss ref fb up dn slip_ref slip_fb unlock_detector
Nlun lu up vss vss nmos_lvt l=20n nfin=4
Nlup lu up vdd vdd pmos_lvt l=20n nfin=4
Nlubn lub upb vss vss nmos_lvt l=20n nfin=4
Nlubp lub upb vdd vdd pmos_lvt l=20n nfin=4
Nldn ld dn vss vss nmos_lvt l=20n nfin=4
Nldp ld dn vdd vdd pmos_lvt l=20n nfin=4
Nldbn ldb dnb vss vss nmos_lvt l=20n nfin=4
Nldbp ldb dnb vdd vdd pmos_lvt l=20n nfin=4
* logic input as the load on each slip output
Nlrn lr slip_ref vss vss nmos_lvt l=20n nfin=2
Nlrp lr slip_ref vdd vdd pmos_lvt l=20n nfin=2
Nlfn lf slip_fb vss vss nmos_lvt l=20n nfin=2
Nlfp lf slip_fb vdd vdd pmos_lvt l=20n nfin=2
.ends ud_case

* Locked, fb lagging by 100 ps
Xr1 vdd ref1 ud_clock
Xf1 vdd fb1 ud_clock delay=100p
X1 vdd vdd vss ref1 fb1 slip_ref1 slip_fb1 ud_case

* Locked, fb leading by 100 ps
Xr2 vdd ref2 ud_clock
Xf2 vdd fb2 ud_clock delay=-100p
X2 vdd vdd vss ref2 fb2 slip_ref2 slip_fb2 ud_case

* Locked, no offset
Xr3 vdd ref3 ud_clock
Xf3 vdd fb3 ud_clock
X3 vdd vddud vss ref3 fb3 slip_ref3 slip_fb3 ud_case

* Missing fb edge
Xr4 vdd ref4 ud_clock
Xf4 vdd fb4 ud_clock skip=1
X4 vdd vdd vss ref4 fb4 slip_ref4 slip_fb4 ud_case

* Missing ref edge
Xr5 vdd ref5 ud_clock skip=1
Xf5 vdd fb5 ud_clock
X5 vdd vdd vss ref5 fb5 slip_ref5 slip_fb5 ud_case

* Give every node a weak DC path, or the operating point fails with five
* PFD copies and their dynamic nodes
.option method=trap rshunt=1e9
.tran 0.5p 14.5n 0 1p

.control
run

* Find the peak levels once both flops have been clocked
echo "checking locked cases after 2 ns"
meas tran lag_ref max v(slip_ref1) from=2n to=14.5n
meas tran lag_fb max v(slip_fb1) from=2n to=14.5n
meas tran lead_ref max v(slip_ref2) from=2n to=14.5n
meas tran lead_fb max v(slip_fb2) from=2n to=14.5n
meas tran zero_ref max v(slip_ref3) from=2n to=14.5n
meas tran zero_fb max v(slip_fb3) from=2n to=14.5n

* Sample the slip cases after the second edge in a row and after recovery
echo "checking missing-edge cases"
meas tran miss_fb_ref find v(slip_ref4) at=10n
meas tran miss_fb_fb max v(slip_fb4) from=2n to=14.5n
meas tran miss_fb_clear find v(slip_ref4) at=14n
meas tran miss_ref_fb find v(slip_fb5) at=10n
meas tran miss_ref_ref max v(slip_ref5) from=2n to=14.5n
meas tran miss_ref_clear find v(slip_fb5) at=14n
meas tran slip_rise when v(slip_ref4)={vdd/2} rise=1 from=8.5n
meas tran ref_rise when v(ref4)={vdd/2} rise=1 from=8.5n
let slip_delay_ps = (slip_rise - ref_rise)*1e12
meas tran idd avg i(Vddud) from=5n to=13n
let supply_ua = -idd*1e6

meas tran clki_rise when v(x3.xud.xref.clki)={vdd/2} rise=1 from=8.9n
meas tran d2_rise when v(x3.xud.xref.d2)={vdd/2} rise=1 from=8.9n
let hold_margin_ps = (d2_rise - clki_rise)*1e12

* Convert to logic levels
let half = mean(v(vdd))/2
let locked_slip_ref = (lag_ref gt half) + (lead_ref gt half) + (zero_ref gt half)
let locked_slip_fb = (lag_fb gt half) + (lead_fb gt half) + (zero_fb gt half)
let missing_fb_slip_ref = miss_fb_ref gt half
let missing_fb_slip_fb = miss_fb_fb gt half
let missing_fb_slip_ref_after = miss_fb_clear gt half
let missing_ref_slip_fb = miss_ref_fb gt half
let missing_ref_slip_ref = miss_ref_ref gt half
let missing_ref_slip_fb_after = miss_ref_clear gt half
let locked_peak_sum_mv = 1000*(lag_ref + lead_ref + zero_ref + lag_fb + lead_fb + zero_fb)
echo "locked_slip_ref = $&locked_slip_ref"
echo "locked_slip_fb = $&locked_slip_fb"
echo "locked_peak_sum_mv = $&locked_peak_sum_mv"
echo "missing_fb_slip_ref = $&missing_fb_slip_ref"
echo "missing_fb_slip_fb = $&missing_fb_slip_fb"
echo "missing_fb_slip_ref_after = $&missing_fb_slip_ref_after"
echo "missing_ref_slip_fb = $&missing_ref_slip_fb"
echo "missing_ref_slip_ref = $&missing_ref_slip_ref"
echo "missing_ref_slip_fb_after = $&missing_ref_slip_fb_after"
echo "ref_to_slip_ps = $&slip_delay_ps"
echo "supply_ua = $&supply_ua"
echo "hold_margin_ps = $&hold_margin_ps"
.endc
.end
