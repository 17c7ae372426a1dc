* Ring noise frozen at one point of its cycle: bias frequency noise and node current noise into p0

* Corner, cells, codes and run settings, written by the bench command
.include settings.inc

* Supply, with the ring on its own zero-volt source
Vdd vdd 0 DC {vdd} AC 0
Vring vdd vdd_ring 0
* 10 GOhm from every node to ground (under 0.1 nA anywhere). With 1 TOhm and the bias block
* in the deck, the operating point failed at ss and -40 C with p0 low and p1, p2 near the middle.
.option rshunt=1e10

* The bias block itself, so that its noise reaches the ring through ibias_vi
* and vref as in the loop. The transients use a copy of its current instead,
* because the block stalled them at its vbp node, so Vsense_bias lets the
* bench check that both carry the same current. The pump's input diode loads
* the block's other output.
Xbias vdd 0 ibias_cp ibias_out vref bias
Vsense_bias ibias_out ibias_vi 0
Npump_load ibias_cp ibias_cp 0 0 nmos_lvt l=40n nfin=9

* Start the operating-point search with the bias start-up idle. Without it the
* search failed at ss with R and C at 0.8 at one held point. The bench checks the
* bias current and the gate voltages it ends at against the transient's.
.nodeset v(xbias.vkick)=0 v(xbias.vkickb)={vdd}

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
Xring vdd_ring 0 vbn_ring vbp_ring p0 p1 p2 ring

* The ring's gates reach vbn and vbp through noiseless links. For the node
* noise the control section moves them onto held copies of the same voltages,
* so that the V-to-I's noise, which the frequency run counts, is left out.
Rlink_n vbn vbn_ring 1 noisy=0
Rlink_p vbp vbp_ring 1 noisy=0
Vheld_n held_n 0 0
Vheld_p held_p 0 0
Rheld_n held_n vbn_ring 1e15 noisy=0
Rheld_p held_p vbp_ring 1e15 noisy=0

* Frequency noise of the ring from its bias, fm_vbn and fm_vbp in Hz/V
Efm_n fm_n 0 vbn 0 {fm_vbn}
Efm fm fm_n vbp 0 {fm_vbp}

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

* Hold the phases at the cycle's point. Hsense turns the current into p0
* into a voltage, one volt an ampere, for the noise analysis.
Vhold0 p0 0 {hold0}
Vhold1 p1 0 {hold1}
Vhold2 p2 0 {hold2}
Hsense sense 0 Vhold0 1

.control
option numdgt=12
set wr_singlescale
set wr_vecnames
op
print v(p0) v(p1) v(p2) i(vhold0) v(vbn) v(vbp) i(vsense_bias) > point.txt

* Keep the gate voltages whole as text, not at six digits
set csnumprec=12
let gate_n = v(vbn)
let gate_p = v(vbp)
set gate_n = "$&gate_n"
set gate_p = "$&gate_p"

* Frequency noise from the bias, far enough up to see what folds down from
* the ring's harmonics
noise v(fm) vdd dec 10 1k 100g
setplot previous
wrdata fm_noise.txt onoise_spectrum

* Node noise with the gates held
alter vheld_n dc = $gate_n
alter vheld_p dc = $gate_p
alter rheld_n = 1
alter rheld_p = 1
alter rlink_n = 1e15
alter rlink_p = 1e15
op
print v(p0) v(p1) v(p2) i(vhold0) > point_held.txt
noise v(sense) vdd dec 10 1k 10g
setplot previous
wrdata noise.txt onoise_spectrum
.endc
.end
