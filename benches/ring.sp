* Ring, V-to-I converter and restore buffer
* Set band, offset, gain, vc (volts) and ibias_ua (microamps) on the runner command line

* Supplies, split to measure the ring and the V-to-I apart
Vsupply vdd vss {vdd}
Vss vss 0 0
Vring vdd vdd_ring 0
Vvi vdd vdd_vi 0

* Bias current and divider reference
Ibias vdd ibias_vi {ibias_ua*1u}
Rref_top vdd vref 100k
Rref_bottom vref vss 100k
Cref vref vss 1p

* Control voltage
Vctrl vctrl vss {vdd/2 + vc}

* Code bits through 1 kOhm
Vcode_gain0 code_gain0 vss {vdd*(floor(gain/pow(2,0)) - 2*floor(gain/pow(2,1)))}
Rcode_gain0 code_gain0 gain0 1k
Vcode_gain1 code_gain1 vss {vdd*(floor(gain/pow(2,1)) - 2*floor(gain/pow(2,2)))}
Rcode_gain1 code_gain1 gain1 1k
Vcode_gain2 code_gain2 vss {vdd*(floor(gain/pow(2,2)) - 2*floor(gain/pow(2,3)))}
Rcode_gain2 code_gain2 gain2 1k
Vcode_gain3 code_gain3 vss {vdd*(floor(gain/pow(2,3)) - 2*floor(gain/pow(2,4)))}
Rcode_gain3 code_gain3 gain3 1k
Vcode_gain4 code_gain4 vss {vdd*(floor(gain/pow(2,4)) - 2*floor(gain/pow(2,5)))}
Rcode_gain4 code_gain4 gain4 1k
Vcode_gain5 code_gain5 vss {vdd*(floor(gain/pow(2,5)) - 2*floor(gain/pow(2,6)))}
Rcode_gain5 code_gain5 gain5 1k
Vcode_gain6 code_gain6 vss {vdd*(floor(gain/pow(2,6)) - 2*floor(gain/pow(2,7)))}
Rcode_gain6 code_gain6 gain6 1k
Vcode_gain7 code_gain7 vss {vdd*(floor(gain/pow(2,7)) - 2*floor(gain/pow(2,8)))}
Rcode_gain7 code_gain7 gain7 1k
Vcode_offset0 code_offset0 vss {vdd*(floor(offset/pow(2,0)) - 2*floor(offset/pow(2,1)))}
Rcode_offset0 code_offset0 offset0 1k
Vcode_offset1 code_offset1 vss {vdd*(floor(offset/pow(2,1)) - 2*floor(offset/pow(2,2)))}
Rcode_offset1 code_offset1 offset1 1k
Vcode_offset2 code_offset2 vss {vdd*(floor(offset/pow(2,2)) - 2*floor(offset/pow(2,3)))}
Rcode_offset2 code_offset2 offset2 1k
Vcode_offset3 code_offset3 vss {vdd*(floor(offset/pow(2,3)) - 2*floor(offset/pow(2,4)))}
Rcode_offset3 code_offset3 offset3 1k
Vcode_offset4 code_offset4 vss {vdd*(floor(offset/pow(2,4)) - 2*floor(offset/pow(2,5)))}
Rcode_offset4 code_offset4 offset4 1k
Vcode_offset5 code_offset5 vss {vdd*(floor(offset/pow(2,5)) - 2*floor(offset/pow(2,6)))}
Rcode_offset5 code_offset5 offset5 1k
Vcode_offset6 code_offset6 vss {vdd*(floor(offset/pow(2,6)) - 2*floor(offset/pow(2,7)))}
Rcode_offset6 code_offset6 offset6 1k
Vcode_offset7 code_offset7 vss {vdd*(floor(offset/pow(2,7)) - 2*floor(offset/pow(2,8)))}
Rcode_offset7 code_offset7 offset7 1k
Vcode_band0 code_band0 vss {vdd*(floor(band/pow(2,0)) - 2*floor(band/pow(2,1)))}
Rcode_band0 code_band0 band0 1k
Vcode_band1 code_band1 vss {vdd*(floor(band/pow(2,1)) - 2*floor(band/pow(2,2)))}
Rcode_band1 code_band1 band1 1k
Vcode_band2 code_band2 vss {vdd*(floor(band/pow(2,2)) - 2*floor(band/pow(2,3)))}
Rcode_band2 code_band2 band2 1k
Vcode_band3 code_band3 vss {vdd*(floor(band/pow(2,3)) - 2*floor(band/pow(2,4)))}
Rcode_band3 code_band3 band3 1k
Vcode_fast_settle code_fast_settle vss 0
Rcode_fast_settle code_fast_settle fast_settle 1k

* Oscillator
Xvi vdd_vi vss vctrl vref ibias_vi gain0 gain1 gain2 gain3 gain4 gain5 gain6 gain7 offset0 offset1 offset2 offset3 offset4 offset5 offset6 offset7 band0 band1 band2 band3 fast_settle vbn vbp vi_converter
Xring vdd_ring vss vbn vbp p0 p1 p2 ring
Xrestore vdd vss p0 clk restore_buffer

* Phase sampler inputs
Nmn_sample0 sample0 p0 vss vss nmos_lvt l=20n nfin=1
Nmp_sample0 sample0 p0 vdd vdd pmos_lvt l=20n nfin=2
Nmn_sample1 sample1 p1 vss vss nmos_lvt l=20n nfin=1
Nmp_sample1 sample1 p1 vdd vdd pmos_lvt l=20n nfin=2
Nmn_sample2 sample2 p2 vss vss nmos_lvt l=20n nfin=1
Nmp_sample2 sample2 p2 vdd vdd pmos_lvt l=20n nfin=2

* Output buffer input
Nmn_output output p0 vss vss nmos_lvt l=20n nfin=2
Nmp_output output p0 vdd vdd pmos_lvt l=20n nfin=3

* Divider clock input
Nmn_divider divider clk vss vss nmos_lvt l=20n nfin=4
Nmp_divider divider clk vdd vdd pmos_lvt l=20n nfin=4

* Wire loads of the bench nets
Csample0 sample0 vss {0.15f*wire_scale}
Csample1 sample1 vss {0.15f*wire_scale}
Csample2 sample2 vss {0.15f*wire_scale}
Coutput output vss {0.15f*wire_scale}
Cdivider divider vss {0.15f*wire_scale}

* Start the ring from a held phase
.ic v(p0)=0

* Run 7 ns so that four periods fit after 1 ns at the foot of band 0 (about 1.1 GHz at the slowest)
.tran 1p 7n

* Measure four periods after 1 ns
.meas tran rise_first when v(p0)={vdd/2} rise=1 td=1n
.meas tran rise_last when v(p0)={vdd/2} rise=5 td=1n
.meas tran iring avg i(Vring) from=2n to=5n
.meas tran ivi avg i(Vvi) from=2n to=5n
* Count divider clock edges from the start, so each 10 % crossing pairs with its 90 % crossing
.meas tran clk_rise_start when v(clk)={0.1*vdd} rise=5
.meas tran clk_rise_end when v(clk)={0.9*vdd} rise=5
.meas tran clk_fall_start when v(clk)={0.9*vdd} fall=5
.meas tran clk_fall_end when v(clk)={0.1*vdd} fall=5
.meas tran freq_ghz param='4/(rise_last-rise_first)/1g'
.meas tran iring_ua param='iring*1e6'
.meas tran ivi_ua param='ivi*1e6'
.meas tran power_uw param='(iring+ivi)*vdd*1e6'
.meas tran clk_rise_ps param='(clk_rise_end-clk_rise_start)*1e12'
.meas tran clk_fall_ps param='(clk_fall_end-clk_fall_start)*1e12'
.end
