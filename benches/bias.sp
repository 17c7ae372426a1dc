* Bias reference bench

* Ramp the supply from zero in 10 ns
Vdd vdd 0 pwl(0 0 10n {vdd})
X1 vdd 0 cp vi vref bias

* Load each output with a consumer diode
Vcp cp cpl 0
Vvi vi vil 0
Nml1 cpl cpl 0 0 nmos_lvt l=40n nfin=4
Nml2 vil vil 0 0 nmos_lvt l=40n nfin=4

* Hold a second copy at both ends of the output window
Vdd2 vdd2 0 pwl(0 0 10n {vdd})
X2 vdd2 0 o25 o45 vref2 bias
Vo25 o25 0 0.25
Vo45 o45 0 0.45

.tran 20p 1u uic

.control
run
echo "bias: transient done, measuring"

* Read final values
meas tran icp_end find i(vcp) at=1u
meas tran ivi_end find i(vvi) at=1u
meas tran vref_end find v(vref) at=1u
meas tran idd_end avg i(vdd) from=900n to=1u
meas tran io25 find i(vo25) at=1u
meas tran io45 find i(vo45) at=1u

* Find when each current first reaches 90 % of its final value
let cp90 = 0.9*icp_end
let vi90 = 0.9*ivi_end
meas tran tcp when i(vcp)=$&cp90 cross=1
meas tran tvi when i(vvi)=$&vi90 cross=1
meas tran icp_200n find i(vcp) at=200n
meas tran icp_max max i(vcp) from=800n to=1u
meas tran icp_min min i(vcp) from=800n to=1u

let ibias_cp_ua = icp_end*1e6
let ibias_vi_ua = ivi_end*1e6
let vref_v = vref_end
let startup_ns = (tcp > tvi ? tcp : tvi)*1e9
let settle_200n_pct = 100*(icp_200n/icp_end - 1)
let out_window_pct = 100*(-io45/(-io25) - 1)
let supply_ua = -idd_end*1e6
let ripple_pct = 100*(icp_max - icp_min)/icp_end
echo "ibias_cp_ua = $&ibias_cp_ua"
echo "ibias_vi_ua = $&ibias_vi_ua"
echo "vref_v = $&vref_v"
echo "startup_ns = $&startup_ns"
echo "settle_200n_pct = $&settle_200n_pct"
echo "out_window_pct = $&out_window_pct"
echo "ripple_pct = $&ripple_pct"
echo "supply_ua = $&supply_ua"
.endc
.end
