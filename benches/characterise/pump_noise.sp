* Charge pump output noise with the source and sink both on, as in a reset pulse, at several codes

* Corner, cells and run settings, written by the bench command
.include settings.inc

* Supply, and the bias block itself, so that its noise reaches the pump as in
* the loop. Vsense_bias lets the bench check its current, and the V-to-I's
* input diode loads its other output.
Vdd vdd 0 DC {vdd} AC 0
Xbias vdd 0 ibias_out ibias_vi vref bias
Vsense_bias ibias_out ibias_cp 0
Nvi_load ibias_vi ibias_vi 0 0 nmos_lvt l=40n nfin=8
* 10 GOhm from every node to ground (under 0.1 nA anywhere). With 1 TOhm the operating point
* failed at ss and -40 C.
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
* (1 to 8, 0 for none) to icp_base, which the control section sets.
Vicp_base icp_base 0 0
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

* vctrl held at vref. Hsense turns the current into vctrl into a voltage,
* one volt an ampere, for the noise analysis.
Vcontrol vctrl 0 {control}
Hsense sense 0 Vcontrol 1

* Balance amplifier output held at its idle value, as its 2 pF holds it
* through a reset pulse
Vhold vbp_hold 0 0
Rhold vbp_hold xpump.vbp 1e15

* Supply level for the input drives
.csparam supply={vdd}

.control
option numdgt=12
set wr_singlescale
set wr_vecnames

* Each code in pump_codes (from the settings): the idle operating point with
* the amplifier output free, that output held there, then both sources on
foreach code $pump_codes
  alter vicp_base dc = $code
  alter vhold dc = 0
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
  alter vup dc = $&supply
  alter vupb dc = 0
  alter vdn dc = $&supply
  alter vdnb dc = 0
  op
  print i(vcontrol) v(xpump.vbp) i(vsense_bias) > current_{$code}.txt
  noise v(sense) vdd dec 10 1k 10g
  setplot previous
  wrdata noise_{$code}.txt onoise_spectrum
end
.endc
.end
