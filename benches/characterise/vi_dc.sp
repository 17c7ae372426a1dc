* V-to-I output current against its codes and the control voltage

* Corner, cells and the middle codes, written by the bench command
.include settings.inc

* Supplies, split to measure the ring apart
Vdd vdd 0 {vdd}
Vring vdd vdd_ring 0
Vvi vdd vdd_vi 0
.option rshunt=1e12

* Bias current as the bias block gives it at this corner, and the bias block's
* vref divider and capacitor. The bias block itself stopped DC sweeps at its
* start-up loop.
Ibias vdd ibias_vi {bias_vi}
Cbias ibias_vi 0 {0.15f*wire_scale}
Rref_top vdd vref {100k*res_scale}
Rref_bottom vref 0 {100k*res_scale}
Cref vref 0 {8p*cap_scale}

* Control voltage above vref, and code bits through 1 kOhm, all set by the
* control section
Vcontrol vctrl vref 0
Vgain0 gain0_drive 0 0
Rgain0 gain0_drive gain0 1k
Vgain1 gain1_drive 0 0
Rgain1 gain1_drive gain1 1k
Vgain2 gain2_drive 0 0
Rgain2 gain2_drive gain2 1k
Vgain3 gain3_drive 0 0
Rgain3 gain3_drive gain3 1k
Vgain4 gain4_drive 0 0
Rgain4 gain4_drive gain4 1k
Vgain5 gain5_drive 0 0
Rgain5 gain5_drive gain5 1k
Vgain6 gain6_drive 0 0
Rgain6 gain6_drive gain6 1k
Vgain7 gain7_drive 0 0
Rgain7 gain7_drive gain7 1k
Voffset0 offset0_drive 0 0
Roffset0 offset0_drive offset0 1k
Voffset1 offset1_drive 0 0
Roffset1 offset1_drive offset1 1k
Voffset2 offset2_drive 0 0
Roffset2 offset2_drive offset2 1k
Voffset3 offset3_drive 0 0
Roffset3 offset3_drive offset3 1k
Voffset4 offset4_drive 0 0
Roffset4 offset4_drive offset4 1k
Voffset5 offset5_drive 0 0
Roffset5 offset5_drive offset5 1k
Voffset6 offset6_drive 0 0
Roffset6 offset6_drive offset6 1k
Voffset7 offset7_drive 0 0
Roffset7 offset7_drive offset7 1k
Vband0 band0_drive 0 0
Rband0 band0_drive band0 1k
Vband1 band1_drive 0 0
Rband1 band1_drive band1 1k
Vband2 band2_drive 0 0
Rband2 band2_drive band2 1k
Vband3 band3_drive 0 0
Rband3 band3_drive band3 1k
Vfast fast_drive 0 0
Rfast fast_drive fast_settle 1k

* V-to-I and its ring
* The three phases are tied, so that every stage sits at its own trip point:
* the ring's balanced state, without the three-stage loop.
Xvi vdd_vi 0 vctrl vref ibias_vi gain0 gain1 gain2 gain3 gain4 gain5 gain6 gain7
+ offset0 offset1 offset2 offset3 offset4 offset5 offset6 offset7 band0 band1 band2 band3 fast_settle vbn vbp vi_converter
Xring vdd_ring 0 vbn vbp phase phase phase ring

* Loads on the phases, as in the loop
Xrestore vdd 0 phase div_clock restore_buffer
Xout vdd 0 phase tile output_buffer
Ctile tile 0 20f
Ndivider_n divider div_clock 0 0 nmos_lvt l=20n nfin=4
Ndivider_p divider div_clock vdd vdd pmos_lvt l=20n nfin=4
Nsample_n sample phase 0 0 nmos_lvt l=20n nfin=3
Nsample_p sample phase vdd vdd pmos_lvt l=20n nfin=6
Cdivider divider 0 {0.15f*wire_scale}
Csample sample 0 {0.15f*wire_scale}

* Supply level for the code bits
.csparam supply={vdd}

.control
option numdgt=12

* One operating point a row. Rows 0 to 31: bands 0 to 15 at offsets 0 and
* 255. Rows 32 to 48: every 16th offset and 255 at the middle band. Rows 49
* to 52: offsets 1, 2, 4 and 8. Rows 53 to 70: every 32nd gain and 255, 10 mV
* either side of vref. Rows 71 to 83: the control window at the middle gain.
* Rows 84 to 115: bands 0 to 15 at the middle codes, 10 mV either side of
* vref, because the ring's copy of the control current compresses as the
* band current rises.
* DC sweeps and a transient staircase of these codes did not converge at
* some code changes, and operating points from scratch do.
set row = 0
while $row < 116
  let index = $row
  let band = band_middle
  let offset = offset_middle
  let gain = gain_middle
  let control = 0
  if index < 32
    let band = index - 16 * floor(index / 16)
    let offset = 255 * floor(index / 16)
  else
    if index < 49
      let offset = min(255, 16 * (index - 32))
    else
      if index < 53
        let offset = 2^(index - 49)
      else
        if index < 71
          let gain = min(255, 32 * floor((index - 53) / 2))
          let control = slope_step * (2 * (index - 53 - 2 * floor((index - 53) / 2)) - 1)
        else
          if index < 84
            let control = window_low + (window_high - window_low) * (index - 71) / 12
          else
            let band = floor((index - 84) / 2)
            let control = slope_step * (2 * (index - 84 - 2 * floor((index - 84) / 2)) - 1)
          end
        end
      end
    end
  end
  set band = "$&band"
  set offset = "$&offset"
  set gain = "$&gain"
  set control = "$&control"

  * Set the code bits and the control voltage
  alter vcontrol dc = $control
  set bit = 0
  while $bit < 8
    let level = supply * (floor($offset / 2^$bit) - 2 * floor($offset / 2^($bit + 1)))
    alter voffset$bit dc = $&level
    let level = supply * (floor($gain / 2^$bit) - 2 * floor($gain / 2^($bit + 1)))
    alter vgain$bit dc = $&level
    if $bit < 4
      let level = supply * (floor($band / 2^$bit) - 2 * floor($band / 2^($bit + 1)))
      alter vband$bit dc = $&level
    end
    let next = $bit + 1
    set bit = "$&next"
  end

  op
  let current = i(vring)
  let reference = v(vref)
  * Write rows to a file of their own, because ngspice's notes on stderr can
  * land inside a row in the log
  echo "code $row $band $offset $gain $control $&current $&reference" >> rows.txt
  let next = $row + 1
  set row = "$&next"
end
.endc
.end
