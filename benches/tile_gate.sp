* Tile gate bench
* Edit fclk here for other rates, because this line overrides a command-line value
.param fclk=4g
.param period={1/fclk}
.param tedge=30p
.param ten=1.2n

* Supplies, with the gates on their own source
Vsup vdd 0 {vdd}
Vgate vdd_gate 0 {vdd}

* Clean clock through a bench inverter pair
Vclock clock_src 0 pulse(0 {vdd} {period/4} {tedge} {tedge} {period/2-tedge} {period})
Nbench_clock1_n clock_mid clock_src 0 0 nmos_lvt l=20n nfin=4
Nbench_clock1_p clock_mid clock_src vdd vdd pmos_lvt l=20n nfin=6
Nbench_clock2_n clk clock_mid 0 0 nmos_lvt l=20n nfin=12
Nbench_clock2_p clk clock_mid vdd vdd pmos_lvt l=20n nfin=18

* Lock at four phases a quarter period apart, each through its own inverter
Ven0 en_src0 0 pulse({vdd} 0 {ten} 20p 20p 1 2)
Ven1 en_src1 0 pulse({vdd} 0 {ten+period/4} 20p 20p 1 2)
Ven2 en_src2 0 pulse({vdd} 0 {ten+period/2} 20p 20p 1 2)
Ven3 en_src3 0 pulse({vdd} 0 {ten+3*period/4} 20p 20p 1 2)
Nbench_en0_n en0 en_src0 0 0 nmos_lvt l=20n nfin=2
Nbench_en0_p en0 en_src0 vdd vdd pmos_lvt l=20n nfin=3
Nbench_en1_n en1 en_src1 0 0 nmos_lvt l=20n nfin=2
Nbench_en1_p en1 en_src1 vdd vdd pmos_lvt l=20n nfin=3
Nbench_en2_n en2 en_src2 0 0 nmos_lvt l=20n nfin=2
Nbench_en2_p en2 en_src2 vdd vdd pmos_lvt l=20n nfin=3
Nbench_en3_n en3 en_src3 0 0 nmos_lvt l=20n nfin=2
Nbench_en3_p en3 en_src3 vdd vdd pmos_lvt l=20n nfin=3

Xgate0 vdd_gate 0 clk en0 out0 tile_gate
Xgate1 vdd 0 clk en1 out1 tile_gate
Xgate2 vdd 0 clk en2 out2 tile_gate
Xgate3 vdd 0 clk en3 out3 tile_gate

* Tile loads
Cload0 out0 0 20f
Cload1 out1 0 20f
Cload2 out2 0 20f
Cload3 out3 0 20f

* Wire loads of the bench's nets
Cbench_clock_mid clock_mid 0 {0.15f*wire_scale}
Cbench_clk clk 0 {0.15f*wire_scale}
Cbench_en0 en0 0 {0.15f*wire_scale}
Cbench_en1 en1 0 {0.15f*wire_scale}
Cbench_en2 en2 0 {0.15f*wire_scale}
Cbench_en3 en3 0 {0.15f*wire_scale}

* Solver
* 10 GOhm from every node to ground, because the gates' keepers leave the
* operating point at ff without a unique start
.option rshunt=1e10

.tran 0.5p {ten+14*period}

* Stay low before lock
.meas tran before_en0 max v(out0) from=0 to={ten}
.meas tran before_en3 max v(out3) from=0 to={ten+3*period/4}
.meas tran before_max_pct param='100*max(before_en0,before_en3)/vdd'

* First high pulse of each gate against half a period
.meas tran first_rise0 when v(out0)={vdd/2} rise=1
.meas tran first_fall0 when v(out0)={vdd/2} fall=1
.meas tran first_rise1 when v(out1)={vdd/2} rise=1
.meas tran first_fall1 when v(out1)={vdd/2} fall=1
.meas tran first_rise2 when v(out2)={vdd/2} rise=1
.meas tran first_fall2 when v(out2)={vdd/2} fall=1
.meas tran first_rise3 when v(out3)={vdd/2} rise=1
.meas tran first_fall3 when v(out3)={vdd/2} fall=1
.meas tran first_pulse_min_pct param='100*fclk*min(min(first_fall0-first_rise0,first_fall1-first_rise1),min(first_fall2-first_rise2,first_fall3-first_rise3))'
.meas tran open_delay_max_ns param='1e9*max(max(first_rise0-ten,first_rise1-ten-period/4),max(first_rise2-ten-period/2,first_rise3-ten-3*period/4))'

* Duty and edges of the open gate over its last cycles
.meas tran t_in_rise when v(clk)={vdd/2} rise=12
.meas tran t_in_fall when v(clk)={vdd/2} fall=12
.meas tran t_in_rise2 when v(clk)={vdd/2} rise=13
.meas tran t_out_rise when v(out0)={vdd/2} rise=6
.meas tran t_out_fall when v(out0)={vdd/2} fall=6
.meas tran t_out_rise2 when v(out0)={vdd/2} rise=7
.meas tran duty_in_pct param='100*(t_in_fall-t_in_rise)/(t_in_rise2-t_in_rise)'
.meas tran duty_out_pct param='100*(t_out_fall-t_out_rise)/(t_out_rise2-t_out_rise)'
.meas tran duty_shift_ps param='1e12*((t_out_fall-t_out_rise)-(t_in_fall-t_in_rise))'
.meas tran t_rise trig v(out0) val={0.1*vdd} rise=6 targ v(out0) val={0.9*vdd} rise=6
.meas tran t_fall trig v(out0) val={0.9*vdd} fall=6 targ v(out0) val={0.1*vdd} fall=6
.meas tran rise_ps param='1e12*t_rise'
.meas tran fall_ps param='1e12*t_fall'
.meas tran igate avg i(vgate) from={ten+8*period} to={ten+14*period}
.meas tran power_uw param='-1e6*igate*vdd'
.end
