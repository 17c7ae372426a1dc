* Loop filter bench
* The control block steps zeta over its four codes with alterparam, and every
* figure is printed once for each code
.param zeta=0
.param bit0={zeta-2*floor(zeta/2)}
.param bit1={floor(zeta/2)}

* Supply and vref divider
Vsup vdd 0 {vdd}
Rtop vdd vref {100k*res_scale}
Rbot vref 0 {100k*res_scale}
Cref vref 0 {10p*cap_scale}

* Static codes through 1 kOhm
Vz0 z0_src 0 {bit0*vdd}
Rz0 z0_src zeta0 1k
Vz1 z1_src 0 {bit1*vdd}
Rz1 z1_src zeta1 1k
Vpr pr_src 0 0
Rpr pr_src vc_preset 1k

* Scale probe for the bench arithmetic
Vscale scale_node 0 {cap_scale}
Rscale scale_node 0 1meg

* Control node held by the test source
Vtest vctrl 0 dc 0.35 ac 1

Xdut vctrl 0 vdd zeta0 zeta1 vc_preset vref loop_filter

.control
foreach code 0 1 2 3
  alterparam zeta=$code
  reset
  echo "filter: zeta $code"

  * Leakage into vctrl at the window's ends and middle
  dc vtest 0.15 0.55 0.2
  let leak = -i(vtest)*1e9
  let leak150 = leak[0]
  echo "leak_na_150mv = $&leak150"
  let leak350 = leak[1]
  echo "leak_na_350mv = $&leak350"
  let leak550 = leak[2]
  echo "leak_na_550mv = $&leak550"
  let leakmax = vecmax(abs(leak))
  echo "leak_max_na = $&leakmax"

  * Series resistance at 10 MHz, with C3 taken out
  ac lin 1 10meg 10meg
  let ydut = -i(vtest)
  let zseries = 1/(ydut - j(2*pi*10e6*1.545e-12*@vscale[dc]))
  let reff = real(zseries)/1e3
  echo "reff_kohm = $&reff"

  * Zero, pole and their ratio from the phase lead's peak
  ac dec 400 1meg 100meg
  let zin = -1/i(vtest)
  let phase = 180/pi*cph(zin)
  meas ac phase_peak max phase
  meas ac f_peak max_at phase
  let lead = (phase_peak+90)*pi/180
  let rootb = tan(lead)+1/cos(lead)
  let fz = f_peak/rootb/1e6
  let fp = f_peak*rootb/1e6
  let bratio = rootb*rootb
  echo "fzero_mhz = $&fz"
  echo "fpole_mhz = $&fp"
  echo "pole_zero_ratio = $&bratio"
end
.endc
.end
