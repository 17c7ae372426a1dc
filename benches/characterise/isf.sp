* Ring phase shift for small charge kicks across one cycle

* Corner, cells, codes and run settings, written by the bench command
.include settings.inc

* Supply, with the ring on its own zero-volt source
Vdd vdd 0 SIN({vdd + supply_offset} {ripple_amplitude} {ripple_frequency} {ripple_start})
Vring vdd vdd_ring 0
.option rshunt=1e12

* Bias current as the bias block gives it at this corner, with the bias
* block's vref divider. The bias block itself stalled these transients at its
* vbp node (1e-23 s steps), whatever the largest step.
Ibias vdd ibias_vi {bias_vi}
Cbias ibias_vi 0 {0.15f*wire_scale}
Rref_top vdd vref {100k*res_scale}
Rref_bottom vref 0 {100k*res_scale}
Cref vref 0 {8p*cap_scale}
Cwire_vref vref 0 {0.15f*wire_scale}

* Control voltage held against ground, as the filter capacitors hold it
Vcontrol vctrl 0 {control}
Vfast fast_drive 0 {vdd*fast_settle_code}
Rfast fast_drive fast_settle 1k

* Code bits through 1 kOhm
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
Voffset0 offset0_drive 0 {vdd*bit(offset, 0)}
Roffset0 offset0_drive offset0 1k
Voffset1 offset1_drive 0 {vdd*bit(offset, 1)}
Roffset1 offset1_drive offset1 1k
Voffset2 offset2_drive 0 {vdd*bit(offset, 2)}
Roffset2 offset2_drive offset2 1k
Voffset3 offset3_drive 0 {vdd*bit(offset, 3)}
Roffset3 offset3_drive offset3 1k
Voffset4 offset4_drive 0 {vdd*bit(offset, 4)}
Roffset4 offset4_drive offset4 1k
Voffset5 offset5_drive 0 {vdd*bit(offset, 5)}
Roffset5 offset5_drive offset5 1k
Voffset6 offset6_drive 0 {vdd*bit(offset, 6)}
Roffset6 offset6_drive offset6 1k
Voffset7 offset7_drive 0 {vdd*bit(offset, 7)}
Roffset7 offset7_drive offset7 1k
Vband0 band0_drive 0 {vdd*bit(band, 0)}
Rband0 band0_drive band0 1k
Vband1 band1_drive 0 {vdd*bit(band, 1)}
Rband1 band1_drive band1 1k
Vband2 band2_drive 0 {vdd*bit(band, 2)}
Rband2 band2_drive band2 1k
Vband3 band3_drive 0 {vdd*bit(band, 3)}
Rband3 band3_drive band3 1k

* V-to-I and ring
Xvi vdd 0 vctrl vref ibias_vi gain0 gain1 gain2 gain3 gain4 gain5 gain6 gain7
+ offset0 offset1 offset2 offset3 offset4 offset5 offset6 offset7 band0 band1 band2 band3 fast_settle vbn vbp vi_converter
Xring vdd_ring 0 vbn vbp p0 p1 p2 ring

* Loads on the phases, as in the loop
Xrestore vdd 0 p0 div_clock restore_buffer
Xout vdd 0 p0 tile output_buffer
Ctile tile 0 20f
Ndivider_n divider div_clock 0 0 nmos_lvt l=20n nfin=4
Ndivider_p divider div_clock vdd vdd pmos_lvt l=20n nfin=4
Nsample0_n sample0 p0 0 0 nmos_lvt l=20n nfin=1
Nsample0_p sample0 p0 vdd vdd pmos_lvt l=20n nfin=2
Nsample1_n sample1 p1 0 0 nmos_lvt l=20n nfin=1
Nsample1_p sample1 p1 vdd vdd pmos_lvt l=20n nfin=2
Nsample2_n sample2 p2 0 0 nmos_lvt l=20n nfin=1
Nsample2_p sample2 p2 vdd vdd pmos_lvt l=20n nfin=2
Cdivider divider 0 {0.15f*wire_scale}
Csample0 sample0 0 {0.15f*wire_scale}
Csample1 sample1 0 {0.15f*wire_scale}
Csample2 sample2 0 {0.15f*wire_scale}

* Start the ring from its balanced operating point with a 2 fC kick. The
* small kicks into p0 (Ikicks) come with the settings, or in the bias
* sensitivity run, current steps into vbn and vbp instead.
Ikick 0 p0 PWL(0 0 5p 100u 25p 100u 30p 0)

.option method=trap
.control
option numdgt=12
* Stop at the time asked, not at its first six digits
set csnumprec=12
set wr_singlescale
set wr_vecnames
tran 0.1p $&stop 0 $&max_step
wrdata isf.txt v(p0) v(p1) v(p2) v(vbn) v(vbp)
.endc
.end
