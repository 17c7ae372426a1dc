* PFD bench

* Set the fb lag and the missing fb edge here (miss=1 drops the fb edge at
* 5 ns). An override given to run_deck.sh lands above these lines and loses.
.param offset_ps=0 miss=0 period=4n
.param tedge=25p

* Supply
Vdd vdd 0 {vdd}
Vddpfd vddpfd 0 {vdd}
Vss vss 0 0

* Drive ref and fb through kit inverters. The sources are inverted, so
* their falling edges make the rising edges at ref and fb.
Vrefs refs 0 pulse({vdd} 0 1n {tedge} {tedge} {period/2-tedge} {period})
Vfbs fbs 0 pwl(0 {vdd}
+ {1n+offset_ps*1p} {vdd} {1n+offset_ps*1p+tedge} 0
+ {1n+offset_ps*1p+period/2} 0 {1n+offset_ps*1p+period/2+tedge} {vdd}
+ {5n+offset_ps*1p} {vdd} {5n+offset_ps*1p+tedge} {vdd*miss}
+ {5n+offset_ps*1p+period/2} {vdd*miss} {5n+offset_ps*1p+period/2+tedge} {vdd}
+ {9n+offset_ps*1p} {vdd} {9n+offset_ps*1p+tedge} 0
+ {9n+offset_ps*1p+period/2} 0 {9n+offset_ps*1p+period/2+tedge} {vdd}
+ {13n+offset_ps*1p} {vdd} {13n+offset_ps*1p+tedge} 0
+ {13n+offset_ps*1p+period/2} 0 {13n+offset_ps*1p+period/2+tedge} {vdd})
Nmp1 ref refs vdd vdd pmos_lvt l=20n nfin=4
Nmn1 ref refs 0 0 nmos_lvt l=20n nfin=4
Nmp2 fb fbs vdd vdd pmos_lvt l=20n nfin=4
Nmn2 fb fbs 0 0 nmos_lvt l=20n nfin=4

* Supply the PFD on its own source to measure its current
Xpfd vddpfd vss ref fb up upb dn dnb pfd

* Load each output with the gates of one pump switch pair
Nlun lu up 0 0 nmos_lvt l=20n nfin=4
Nlup lu up vdd vdd pmos_lvt l=20n nfin=4
Nlubn lub upb 0 0 nmos_lvt l=20n nfin=4
Nlubp lub upb vdd vdd pmos_lvt l=20n nfin=4
Nldn ld dn 0 0 nmos_lvt l=20n nfin=4
Nldp ld dn vdd vdd pmos_lvt l=20n nfin=4
Nldbn ldb dnb 0 0 nmos_lvt l=20n nfin=4
Nldbp ldb dnb vdd vdd pmos_lvt l=20n nfin=4

.option method=trap
.tran 0.5p 12.5n 0 1p

.control
run

* Measure the third cycle, which has no edge when miss=1
meas tran up_rise when v(up)={vdd/2} rise=1 from=8.9n
meas tran up_fall when v(up)={vdd/2} fall=1 from=8.9n
meas tran dn_rise when v(dn)={vdd/2} rise=1 from=8.9n
meas tran dn_fall when v(dn)={vdd/2} fall=1 from=8.9n
meas tran upb_fall when v(upb)={vdd/2} fall=1 from=8.9n
meas tran dnb_rise when v(dnb)={vdd/2} rise=1 from=8.9n
meas tran ref_rise when v(ref)={vdd/2} rise=1 from=8.9n
meas tran fb_rise when v(fb)={vdd/2} rise=1 from=8.9n
meas tran both_rise when v(xpfd.both)={vdd/2} rise=1 from=8.9n
meas tran yup_fall when v(xpfd.yup)={vdd/2} fall=1 from=8.9n
meas tran ydn_fall when v(xpfd.ydn)={vdd/2} fall=1 from=8.9n
meas tran rst_rise when v(xpfd.rst)={vdd/2} rise=1 from=8.9n
meas tran held_rise when v(up)={vdd/2} rise=1 from=4.9n
meas tran held_fall when v(up)={vdd/2} fall=1 from=4.9n
meas tran idd avg i(Vddpfd) from=5n to=9n

let up_ps = (up_fall - up_rise)*1e12
let dn_ps = (dn_fall - dn_rise)*1e12
if up_ps < dn_ps
  let reset_ps = up_ps
else
  let reset_ps = dn_ps
end
let transfer_ps = up_ps - dn_ps
let ref_to_up_ps = (up_rise - ref_rise)*1e12
let fb_to_dn_ps = (dn_rise - fb_rise)*1e12
let up_skew_ps = (upb_fall - up_rise)*1e12
let dn_skew_ps = (dn_fall - dnb_rise)*1e12
let delay_ps = (rst_rise - both_rise)*1e12
let set_fall = yup_fall
if ydn_fall > yup_fall
  let set_fall = ydn_fall
end
let reset_path_ps = (rst_rise - set_fall)*1e12
let supply_ua = -idd*1e6
echo "reset_ps = $&reset_ps"
echo "up_ps = $&up_ps"
echo "dn_ps = $&dn_ps"
echo "transfer_ps = $&transfer_ps"
echo "ref_to_up_ps = $&ref_to_up_ps"
echo "fb_to_dn_ps = $&fb_to_dn_ps"
echo "up_skew_ps = $&up_skew_ps"
echo "dn_skew_ps = $&dn_skew_ps"
echo "delay_ps = $&delay_ps"
echo "reset_path_ps = $&reset_path_ps"
echo "supply_ua = $&supply_ua"
meas tran up_mid find v(up) at=8.95n
let up_held_v = up_mid
let up_held_ps = (held_fall - held_rise)*1e12
echo "up_held_v = $&up_held_v"
echo "up_held_ps = $&up_held_ps"
.endc
.end
