* Charge pump output current against code and vctrl

* Corner, cells and run settings, written by the bench command
.include settings.inc

* Supply and the bias current that the bias block gives at this corner
Vdd vdd 0 {vdd}
Ibias vdd ibias_cp {bias_cp}
Cbias ibias_cp 0 {0.15f*wire_scale}

* Shunt every node with 10 GOhm. With 1 TOhm the points at ff lost their operating
* point at ibias_cp. The shunt adds up to 60 pA to the leakage rows at the top of the window.
.option rshunt=1e10

* Pump inputs through 1 kOhm, set by the control section
Vup up_drive 0 0
Rup up_drive up 1k
Vupb upb_drive 0 {vdd}
Rupb upb_drive upb 1k
Vdn dn_drive 0 0
Rdn dn_drive dn 1k
Vdnb dnb_drive 0 {vdd}
Rdnb dnb_drive dnb 1k
Venable enable_drive 0 {vdd}
Renable enable_drive pump_en 1k

* Pump code as a voltage, one volt a step. The word adds bit number icp_bit
* (1 to 8, 0 for none) to icp_base.
Vicp_base icp_base 0 {icp}
Vicp_bit icp_bit 0 0
Bicp_word icp_word 0 V=v(icp_base) + (v(icp_bit) < 0.5 ? 0 : pow(2, floor(v(icp_bit) + 0.5) - 1))
.func word_bit(word, k) {floor(floor(min(word, 255) + 0.5) / pow(2, k)) - 2 * floor(floor(min(word, 255) + 0.5) / pow(2, k + 1))}
Bicp0 icp0_drive 0 V={vdd}*word_bit(v(icp_word), 0)
Ricp0 icp0_drive icp0 1k
Bicp1 icp1_drive 0 V={vdd}*word_bit(v(icp_word), 1)
Ricp1 icp1_drive icp1 1k
Bicp2 icp2_drive 0 V={vdd}*word_bit(v(icp_word), 2)
Ricp2 icp2_drive icp2 1k
Bicp3 icp3_drive 0 V={vdd}*word_bit(v(icp_word), 3)
Ricp3 icp3_drive icp3 1k
Bicp4 icp4_drive 0 V={vdd}*word_bit(v(icp_word), 4)
Ricp4 icp4_drive icp4 1k
Bicp5 icp5_drive 0 V={vdd}*word_bit(v(icp_word), 5)
Ricp5 icp5_drive icp5 1k
Bicp6 icp6_drive 0 V={vdd}*word_bit(v(icp_word), 6)
Ricp6 icp6_drive icp6 1k
Bicp7 icp7_drive 0 V={vdd}*word_bit(v(icp_word), 7)
Ricp7 icp7_drive icp7 1k

* Pump
Xpump vdd 0 up upb dn dnb pump_en icp0 icp1 icp2 icp3 icp4 icp5 icp6 icp7 ibias_cp vctrl charge_pump

* vctrl held by a source, whose current is the pump's output
Vcontrol vctrl 0 {vdd/2}

* Balance amplifier output held at its idle value while one side drives
* vctrl, as its 2 pF holds it through a reset pulse. At DC the amplifier
* would otherwise run the source to its limit.
Vhold vbp_hold 0 0
Rhold vbp_hold xpump.vbp 1e15

* Supply level for the input drives
.csparam supply={vdd}

.control
option numdgt=12

* Start every operating point with gmin stepping. A plain Newton solve from
* the last point, after an input swings rail to rail, can step the models
* into NaN at ff and -40 C, and gmin and source stepping then start from the
* NaN and fail as well (code 8 at vctrl 0.15 V after code 4 at 0.585 V).
option noopiter

* Each code at the window's ends and middle
foreach code 0 1 2 4 8 16 32 64 128 192 255
  alter vicp_base dc = $code
  set step = 0
  while $step < 3
    let control = window_low + $step * window_step
    set control = "$&control"
    alter vcontrol dc = $control

    * Idle: both off, the amplifier balances dummy against vctrl
    alter rhold = 1e15
    alter vup dc = 0
    alter vupb dc = $&supply
    alter vdn dc = 0
    alter vdnb dc = $&supply
    op
    let held = v(xpump.vbp)
    set held = "$&held"
    alter vhold dc = $held
    alter rhold = 1

    * Source alone, then sink alone
    alter vup dc = $&supply
    alter vupb dc = 0
    op
    let current = i(vcontrol)
    set up = "$&current"
    alter vup dc = 0
    alter vupb dc = $&supply
    alter vdn dc = $&supply
    alter vdnb dc = 0
    op
    let current = -i(vcontrol)
    set down = "$&current"
    echo "pump $code $control $up $down $held" >> rows.txt
    let next = $step + 1
    set step = "$&next"
  end
end

* Pump disabled at the full code, with dn held high as at a loss of reference
alter rhold = 1e15
alter venable dc = 0
alter vicp_base dc = 255
set step = 0
while $step < 3
  let control = window_low + $step * window_step
  set control = "$&control"
  alter vcontrol dc = $control
  op
  let current = i(vcontrol)
  echo "leak $control $&current" >> rows.txt
  let next = $step + 1
  set step = "$&next"
end
.endc
.end
