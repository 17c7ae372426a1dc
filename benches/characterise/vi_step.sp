* Ring current after a step of the offset or band code, the ring balanced

* Corner, cells, codes and run settings, written by the bench command
.include settings.inc

* Supply, with the ring on its own zero-volt source
Vdd vdd 0 {vdd}
Vring vdd vdd_ring 0
.option rshunt=1e12

* Bias current as the bias block gives it at this corner, with the bias
* block's vref divider and capacitor. The bias block's own operating point
* failed here at ff at its vbp node.
Ibias vdd ibias_vi {bias_vi}
Cbias ibias_vi 0 {0.15f*wire_scale}
Rref_top vdd vref {100k*res_scale}
Rref_bottom vref 0 {100k*res_scale}
Cref vref 0 {8p*cap_scale}

* Control voltage at vref, fast_settle from the settings
Vcontrol vctrl vref 0
Vfast fast_drive 0 {vdd*fast_settle_code}
Rfast fast_drive fast_settle 1k

* Code bits through 1 kOhm, the offset stepping to offset_after and the band to
* band_after at step_time
.func bit(value, k) {floor(value / pow(2, k)) - 2 * floor(value / pow(2, k + 1))}
Vgain0 gain0_drive 0 {vdd*bit(gain, 0)}
Rgain0 gain0_drive gain0 1k
Vgain1 gain1_drive 0 {vdd*bit(gain, 1)}
Rgain1 gain1_drive gain1 1k
Vgain2 gain2_drive 0 {vdd*bit(gain, 2)}
Rgain2 gain2_drive gain2 1k
Vgain3 gain3_drive 0 {vdd*bit(gain, 3)}
Rgain3 gain3_drive gain3 1k
Vgain4 gain4_drive 0 {vdd*bit(gain, 4)}
Rgain4 gain4_drive gain4 1k
Vgain5 gain5_drive 0 {vdd*bit(gain, 5)}
Rgain5 gain5_drive gain5 1k
Vgain6 gain6_drive 0 {vdd*bit(gain, 6)}
Rgain6 gain6_drive gain6 1k
Vgain7 gain7_drive 0 {vdd*bit(gain, 7)}
Rgain7 gain7_drive gain7 1k
Voffset0 offset0_drive 0 PWL(0 {vdd*bit(offset, 0)} {step_time} {vdd*bit(offset, 0)} {step_time + 20p} {vdd*bit(offset_after, 0)})
Roffset0 offset0_drive offset0 1k
Voffset1 offset1_drive 0 PWL(0 {vdd*bit(offset, 1)} {step_time} {vdd*bit(offset, 1)} {step_time + 20p} {vdd*bit(offset_after, 1)})
Roffset1 offset1_drive offset1 1k
Voffset2 offset2_drive 0 PWL(0 {vdd*bit(offset, 2)} {step_time} {vdd*bit(offset, 2)} {step_time + 20p} {vdd*bit(offset_after, 2)})
Roffset2 offset2_drive offset2 1k
Voffset3 offset3_drive 0 PWL(0 {vdd*bit(offset, 3)} {step_time} {vdd*bit(offset, 3)} {step_time + 20p} {vdd*bit(offset_after, 3)})
Roffset3 offset3_drive offset3 1k
Voffset4 offset4_drive 0 PWL(0 {vdd*bit(offset, 4)} {step_time} {vdd*bit(offset, 4)} {step_time + 20p} {vdd*bit(offset_after, 4)})
Roffset4 offset4_drive offset4 1k
Voffset5 offset5_drive 0 PWL(0 {vdd*bit(offset, 5)} {step_time} {vdd*bit(offset, 5)} {step_time + 20p} {vdd*bit(offset_after, 5)})
Roffset5 offset5_drive offset5 1k
Voffset6 offset6_drive 0 PWL(0 {vdd*bit(offset, 6)} {step_time} {vdd*bit(offset, 6)} {step_time + 20p} {vdd*bit(offset_after, 6)})
Roffset6 offset6_drive offset6 1k
Voffset7 offset7_drive 0 PWL(0 {vdd*bit(offset, 7)} {step_time} {vdd*bit(offset, 7)} {step_time + 20p} {vdd*bit(offset_after, 7)})
Roffset7 offset7_drive offset7 1k
Vband0 band0_drive 0 PWL(0 {vdd*bit(band, 0)} {step_time} {vdd*bit(band, 0)} {step_time + 20p} {vdd*bit(band_after, 0)})
Rband0 band0_drive band0 1k
Vband1 band1_drive 0 PWL(0 {vdd*bit(band, 1)} {step_time} {vdd*bit(band, 1)} {step_time + 20p} {vdd*bit(band_after, 1)})
Rband1 band1_drive band1 1k
Vband2 band2_drive 0 PWL(0 {vdd*bit(band, 2)} {step_time} {vdd*bit(band, 2)} {step_time + 20p} {vdd*bit(band_after, 2)})
Rband2 band2_drive band2 1k
Vband3 band3_drive 0 PWL(0 {vdd*bit(band, 3)} {step_time} {vdd*bit(band, 3)} {step_time + 20p} {vdd*bit(band_after, 3)})
Rband3 band3_drive band3 1k

* V-to-I and ring. The three phases are tied, so that every stage sits at its
* own trip point: the ring's balanced state, without the three-stage loop.
Xvi vdd 0 vctrl vref ibias_vi gain0 gain1 gain2 gain3 gain4 gain5 gain6 gain7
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

.control
option numdgt=12
set wr_singlescale
set wr_vecnames
tran $&max_step $&stop 0 $&max_step
wrdata step.txt i(vring)
.endc
.end
