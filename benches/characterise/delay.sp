* Sample delay from the reference at the PFD to the sampler clock, eight codes a run

* Corner, cells and the eight codes, written by the bench command
.include settings.inc

* Supplies: vdd feeds the delay lines, vddb the reference buffers and the sampler
Vdd vdd 0 {vdd}
Vbench vddb 0 {vdd}
.option rshunt=1e12

* Reference as in the loop: a 250 MHz sine squared by three inverters. The
* sine starts at its maximum, so each ref first rises about 1 ns in.
Vreference reference_in 0 SIN({vdd/2} {vdd/2} 250meg 0 0 90)
.func word_bit(word, k) {floor(floor(min(word, 255) + 0.5) / pow(2, k)) - 2 * floor(floor(min(word, 255) + 0.5) / pow(2, k + 1))}

* Line 0
Nbuffer0_1n ref0_a reference_in 0 0 nmos_lvt l=20n nfin=1
Nbuffer0_1p ref0_a reference_in vddb vddb pmos_lvt l=20n nfin=2
Nbuffer0_2n ref0_b ref0_a 0 0 nmos_lvt l=20n nfin=2
Nbuffer0_2p ref0_b ref0_a vddb vddb pmos_lvt l=20n nfin=3
Nbuffer0_3n ref0 ref0_b 0 0 nmos_lvt l=20n nfin=4
Nbuffer0_3p ref0 ref0_b vddb vddb pmos_lvt l=20n nfin=6
Cbuffer0_a ref0_a 0 {0.15f*wire_scale}
Cbuffer0_b ref0_b 0 {0.15f*wire_scale}
Cbuffer0 ref0 0 {0.15f*wire_scale}
Vdly0_word dly0_word 0 {code0}
Bdly0_0 dly0_0_drive 0 V={vdd}*word_bit(v(dly0_word), 0)
Rdly0_0 dly0_0_drive dly0_0 1k
Bdly0_1 dly0_1_drive 0 V={vdd}*word_bit(v(dly0_word), 1)
Rdly0_1 dly0_1_drive dly0_1 1k
Bdly0_2 dly0_2_drive 0 V={vdd}*word_bit(v(dly0_word), 2)
Rdly0_2 dly0_2_drive dly0_2 1k
Bdly0_3 dly0_3_drive 0 V={vdd}*word_bit(v(dly0_word), 3)
Rdly0_3 dly0_3_drive dly0_3 1k
Bdly0_4 dly0_4_drive 0 V={vdd}*word_bit(v(dly0_word), 4)
Rdly0_4 dly0_4_drive dly0_4 1k
Xdelay0 vdd 0 ref0 dly0_0 dly0_1 dly0_2 dly0_3 dly0_4 sample_clock0 sample_delay
Xsampler0 vdd 0 sample_clock0 vddb 0 vddb s0_0 s0_1 s0_2 phase_sampler

* Line 1
Nbuffer1_1n ref1_a reference_in 0 0 nmos_lvt l=20n nfin=1
Nbuffer1_1p ref1_a reference_in vddb vddb pmos_lvt l=20n nfin=2
Nbuffer1_2n ref1_b ref1_a 0 0 nmos_lvt l=20n nfin=2
Nbuffer1_2p ref1_b ref1_a vddb vddb pmos_lvt l=20n nfin=3
Nbuffer1_3n ref1 ref1_b 0 0 nmos_lvt l=20n nfin=4
Nbuffer1_3p ref1 ref1_b vddb vddb pmos_lvt l=20n nfin=6
Cbuffer1_a ref1_a 0 {0.15f*wire_scale}
Cbuffer1_b ref1_b 0 {0.15f*wire_scale}
Cbuffer1 ref1 0 {0.15f*wire_scale}
Vdly1_word dly1_word 0 {code1}
Bdly1_0 dly1_0_drive 0 V={vdd}*word_bit(v(dly1_word), 0)
Rdly1_0 dly1_0_drive dly1_0 1k
Bdly1_1 dly1_1_drive 0 V={vdd}*word_bit(v(dly1_word), 1)
Rdly1_1 dly1_1_drive dly1_1 1k
Bdly1_2 dly1_2_drive 0 V={vdd}*word_bit(v(dly1_word), 2)
Rdly1_2 dly1_2_drive dly1_2 1k
Bdly1_3 dly1_3_drive 0 V={vdd}*word_bit(v(dly1_word), 3)
Rdly1_3 dly1_3_drive dly1_3 1k
Bdly1_4 dly1_4_drive 0 V={vdd}*word_bit(v(dly1_word), 4)
Rdly1_4 dly1_4_drive dly1_4 1k
Xdelay1 vdd 0 ref1 dly1_0 dly1_1 dly1_2 dly1_3 dly1_4 sample_clock1 sample_delay
Xsampler1 vdd 0 sample_clock1 vddb 0 vddb s1_0 s1_1 s1_2 phase_sampler

* Line 2
Nbuffer2_1n ref2_a reference_in 0 0 nmos_lvt l=20n nfin=1
Nbuffer2_1p ref2_a reference_in vddb vddb pmos_lvt l=20n nfin=2
Nbuffer2_2n ref2_b ref2_a 0 0 nmos_lvt l=20n nfin=2
Nbuffer2_2p ref2_b ref2_a vddb vddb pmos_lvt l=20n nfin=3
Nbuffer2_3n ref2 ref2_b 0 0 nmos_lvt l=20n nfin=4
Nbuffer2_3p ref2 ref2_b vddb vddb pmos_lvt l=20n nfin=6
Cbuffer2_a ref2_a 0 {0.15f*wire_scale}
Cbuffer2_b ref2_b 0 {0.15f*wire_scale}
Cbuffer2 ref2 0 {0.15f*wire_scale}
Vdly2_word dly2_word 0 {code2}
Bdly2_0 dly2_0_drive 0 V={vdd}*word_bit(v(dly2_word), 0)
Rdly2_0 dly2_0_drive dly2_0 1k
Bdly2_1 dly2_1_drive 0 V={vdd}*word_bit(v(dly2_word), 1)
Rdly2_1 dly2_1_drive dly2_1 1k
Bdly2_2 dly2_2_drive 0 V={vdd}*word_bit(v(dly2_word), 2)
Rdly2_2 dly2_2_drive dly2_2 1k
Bdly2_3 dly2_3_drive 0 V={vdd}*word_bit(v(dly2_word), 3)
Rdly2_3 dly2_3_drive dly2_3 1k
Bdly2_4 dly2_4_drive 0 V={vdd}*word_bit(v(dly2_word), 4)
Rdly2_4 dly2_4_drive dly2_4 1k
Xdelay2 vdd 0 ref2 dly2_0 dly2_1 dly2_2 dly2_3 dly2_4 sample_clock2 sample_delay
Xsampler2 vdd 0 sample_clock2 vddb 0 vddb s2_0 s2_1 s2_2 phase_sampler

* Line 3
Nbuffer3_1n ref3_a reference_in 0 0 nmos_lvt l=20n nfin=1
Nbuffer3_1p ref3_a reference_in vddb vddb pmos_lvt l=20n nfin=2
Nbuffer3_2n ref3_b ref3_a 0 0 nmos_lvt l=20n nfin=2
Nbuffer3_2p ref3_b ref3_a vddb vddb pmos_lvt l=20n nfin=3
Nbuffer3_3n ref3 ref3_b 0 0 nmos_lvt l=20n nfin=4
Nbuffer3_3p ref3 ref3_b vddb vddb pmos_lvt l=20n nfin=6
Cbuffer3_a ref3_a 0 {0.15f*wire_scale}
Cbuffer3_b ref3_b 0 {0.15f*wire_scale}
Cbuffer3 ref3 0 {0.15f*wire_scale}
Vdly3_word dly3_word 0 {code3}
Bdly3_0 dly3_0_drive 0 V={vdd}*word_bit(v(dly3_word), 0)
Rdly3_0 dly3_0_drive dly3_0 1k
Bdly3_1 dly3_1_drive 0 V={vdd}*word_bit(v(dly3_word), 1)
Rdly3_1 dly3_1_drive dly3_1 1k
Bdly3_2 dly3_2_drive 0 V={vdd}*word_bit(v(dly3_word), 2)
Rdly3_2 dly3_2_drive dly3_2 1k
Bdly3_3 dly3_3_drive 0 V={vdd}*word_bit(v(dly3_word), 3)
Rdly3_3 dly3_3_drive dly3_3 1k
Bdly3_4 dly3_4_drive 0 V={vdd}*word_bit(v(dly3_word), 4)
Rdly3_4 dly3_4_drive dly3_4 1k
Xdelay3 vdd 0 ref3 dly3_0 dly3_1 dly3_2 dly3_3 dly3_4 sample_clock3 sample_delay
Xsampler3 vdd 0 sample_clock3 vddb 0 vddb s3_0 s3_1 s3_2 phase_sampler

* Line 4
Nbuffer4_1n ref4_a reference_in 0 0 nmos_lvt l=20n nfin=1
Nbuffer4_1p ref4_a reference_in vddb vddb pmos_lvt l=20n nfin=2
Nbuffer4_2n ref4_b ref4_a 0 0 nmos_lvt l=20n nfin=2
Nbuffer4_2p ref4_b ref4_a vddb vddb pmos_lvt l=20n nfin=3
Nbuffer4_3n ref4 ref4_b 0 0 nmos_lvt l=20n nfin=4
Nbuffer4_3p ref4 ref4_b vddb vddb pmos_lvt l=20n nfin=6
Cbuffer4_a ref4_a 0 {0.15f*wire_scale}
Cbuffer4_b ref4_b 0 {0.15f*wire_scale}
Cbuffer4 ref4 0 {0.15f*wire_scale}
Vdly4_word dly4_word 0 {code4}
Bdly4_0 dly4_0_drive 0 V={vdd}*word_bit(v(dly4_word), 0)
Rdly4_0 dly4_0_drive dly4_0 1k
Bdly4_1 dly4_1_drive 0 V={vdd}*word_bit(v(dly4_word), 1)
Rdly4_1 dly4_1_drive dly4_1 1k
Bdly4_2 dly4_2_drive 0 V={vdd}*word_bit(v(dly4_word), 2)
Rdly4_2 dly4_2_drive dly4_2 1k
Bdly4_3 dly4_3_drive 0 V={vdd}*word_bit(v(dly4_word), 3)
Rdly4_3 dly4_3_drive dly4_3 1k
Bdly4_4 dly4_4_drive 0 V={vdd}*word_bit(v(dly4_word), 4)
Rdly4_4 dly4_4_drive dly4_4 1k
Xdelay4 vdd 0 ref4 dly4_0 dly4_1 dly4_2 dly4_3 dly4_4 sample_clock4 sample_delay
Xsampler4 vdd 0 sample_clock4 vddb 0 vddb s4_0 s4_1 s4_2 phase_sampler

* Line 5
Nbuffer5_1n ref5_a reference_in 0 0 nmos_lvt l=20n nfin=1
Nbuffer5_1p ref5_a reference_in vddb vddb pmos_lvt l=20n nfin=2
Nbuffer5_2n ref5_b ref5_a 0 0 nmos_lvt l=20n nfin=2
Nbuffer5_2p ref5_b ref5_a vddb vddb pmos_lvt l=20n nfin=3
Nbuffer5_3n ref5 ref5_b 0 0 nmos_lvt l=20n nfin=4
Nbuffer5_3p ref5 ref5_b vddb vddb pmos_lvt l=20n nfin=6
Cbuffer5_a ref5_a 0 {0.15f*wire_scale}
Cbuffer5_b ref5_b 0 {0.15f*wire_scale}
Cbuffer5 ref5 0 {0.15f*wire_scale}
Vdly5_word dly5_word 0 {code5}
Bdly5_0 dly5_0_drive 0 V={vdd}*word_bit(v(dly5_word), 0)
Rdly5_0 dly5_0_drive dly5_0 1k
Bdly5_1 dly5_1_drive 0 V={vdd}*word_bit(v(dly5_word), 1)
Rdly5_1 dly5_1_drive dly5_1 1k
Bdly5_2 dly5_2_drive 0 V={vdd}*word_bit(v(dly5_word), 2)
Rdly5_2 dly5_2_drive dly5_2 1k
Bdly5_3 dly5_3_drive 0 V={vdd}*word_bit(v(dly5_word), 3)
Rdly5_3 dly5_3_drive dly5_3 1k
Bdly5_4 dly5_4_drive 0 V={vdd}*word_bit(v(dly5_word), 4)
Rdly5_4 dly5_4_drive dly5_4 1k
Xdelay5 vdd 0 ref5 dly5_0 dly5_1 dly5_2 dly5_3 dly5_4 sample_clock5 sample_delay
Xsampler5 vdd 0 sample_clock5 vddb 0 vddb s5_0 s5_1 s5_2 phase_sampler

* Line 6
Nbuffer6_1n ref6_a reference_in 0 0 nmos_lvt l=20n nfin=1
Nbuffer6_1p ref6_a reference_in vddb vddb pmos_lvt l=20n nfin=2
Nbuffer6_2n ref6_b ref6_a 0 0 nmos_lvt l=20n nfin=2
Nbuffer6_2p ref6_b ref6_a vddb vddb pmos_lvt l=20n nfin=3
Nbuffer6_3n ref6 ref6_b 0 0 nmos_lvt l=20n nfin=4
Nbuffer6_3p ref6 ref6_b vddb vddb pmos_lvt l=20n nfin=6
Cbuffer6_a ref6_a 0 {0.15f*wire_scale}
Cbuffer6_b ref6_b 0 {0.15f*wire_scale}
Cbuffer6 ref6 0 {0.15f*wire_scale}
Vdly6_word dly6_word 0 {code6}
Bdly6_0 dly6_0_drive 0 V={vdd}*word_bit(v(dly6_word), 0)
Rdly6_0 dly6_0_drive dly6_0 1k
Bdly6_1 dly6_1_drive 0 V={vdd}*word_bit(v(dly6_word), 1)
Rdly6_1 dly6_1_drive dly6_1 1k
Bdly6_2 dly6_2_drive 0 V={vdd}*word_bit(v(dly6_word), 2)
Rdly6_2 dly6_2_drive dly6_2 1k
Bdly6_3 dly6_3_drive 0 V={vdd}*word_bit(v(dly6_word), 3)
Rdly6_3 dly6_3_drive dly6_3 1k
Bdly6_4 dly6_4_drive 0 V={vdd}*word_bit(v(dly6_word), 4)
Rdly6_4 dly6_4_drive dly6_4 1k
Xdelay6 vdd 0 ref6 dly6_0 dly6_1 dly6_2 dly6_3 dly6_4 sample_clock6 sample_delay
Xsampler6 vdd 0 sample_clock6 vddb 0 vddb s6_0 s6_1 s6_2 phase_sampler

* Line 7
Nbuffer7_1n ref7_a reference_in 0 0 nmos_lvt l=20n nfin=1
Nbuffer7_1p ref7_a reference_in vddb vddb pmos_lvt l=20n nfin=2
Nbuffer7_2n ref7_b ref7_a 0 0 nmos_lvt l=20n nfin=2
Nbuffer7_2p ref7_b ref7_a vddb vddb pmos_lvt l=20n nfin=3
Nbuffer7_3n ref7 ref7_b 0 0 nmos_lvt l=20n nfin=4
Nbuffer7_3p ref7 ref7_b vddb vddb pmos_lvt l=20n nfin=6
Cbuffer7_a ref7_a 0 {0.15f*wire_scale}
Cbuffer7_b ref7_b 0 {0.15f*wire_scale}
Cbuffer7 ref7 0 {0.15f*wire_scale}
Vdly7_word dly7_word 0 {code7}
Bdly7_0 dly7_0_drive 0 V={vdd}*word_bit(v(dly7_word), 0)
Rdly7_0 dly7_0_drive dly7_0 1k
Bdly7_1 dly7_1_drive 0 V={vdd}*word_bit(v(dly7_word), 1)
Rdly7_1 dly7_1_drive dly7_1 1k
Bdly7_2 dly7_2_drive 0 V={vdd}*word_bit(v(dly7_word), 2)
Rdly7_2 dly7_2_drive dly7_2 1k
Bdly7_3 dly7_3_drive 0 V={vdd}*word_bit(v(dly7_word), 3)
Rdly7_3 dly7_3_drive dly7_3 1k
Bdly7_4 dly7_4_drive 0 V={vdd}*word_bit(v(dly7_word), 4)
Rdly7_4 dly7_4_drive dly7_4 1k
Xdelay7 vdd 0 ref7 dly7_0 dly7_1 dly7_2 dly7_3 dly7_4 sample_clock7 sample_delay
Xsampler7 vdd 0 sample_clock7 vddb 0 vddb s7_0 s7_1 s7_2 phase_sampler

.option method=trap
.control
option numdgt=12
set wr_singlescale
set wr_vecnames
tran 1p 2.6n 0 1p
wrdata delay.txt v(reference_in) v(ref0) v(sample_clock0) v(ref1) v(sample_clock1) v(ref2) v(sample_clock2) v(ref3) v(sample_clock3) v(ref4) v(sample_clock4) v(ref5) v(sample_clock5) v(ref6) v(sample_clock6) v(ref7) v(sample_clock7)
.endc
.end
