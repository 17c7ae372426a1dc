* Output buffer bench
* Edit fclk here for other rates, because this line overrides a command-line value
.param fclk=4g
.param period={1/fclk}
.param tedge=40p

* Supplies, with the buffer on its own source
Vsup vdd 0 {vdd}
Vbuf vdd_buf 0 {vdd}

* Slow p0-like input through 1 kOhm
Vin in_src 0 pulse(0 {vdd} {period/4} {tedge} {tedge} {period/2-tedge} {period})
Rin in_src in 1k

Xdut vdd_buf 0 in out output_buffer

* Tile load
Cload out 0 20f

.tran 0.5p {12*period}

* Measure over the last four cycles
* Edges are 10 to 90 %
.meas tran t_in_rise when v(in)={vdd/2} rise=8
.meas tran t_in_fall when v(in)={vdd/2} fall=8
.meas tran t_out_rise when v(out)={vdd/2} rise=8
.meas tran t_out_fall when v(out)={vdd/2} fall=8
.meas tran t_out_rise2 when v(out)={vdd/2} rise=9
.meas tran duty_in_pct param='100*(t_in_fall-t_in_rise)/(t_out_rise2-t_out_rise)'
.meas tran duty_pct param='100*(t_out_fall-t_out_rise)/(t_out_rise2-t_out_rise)'
.meas tran delay_ps param='1e12*(t_out_rise-t_in_rise)'
.meas tran t_rise trig v(out) val={0.1*vdd} rise=8 targ v(out) val={0.9*vdd} rise=8
.meas tran t_fall trig v(out) val={0.9*vdd} fall=8 targ v(out) val={0.1*vdd} fall=8
.meas tran rise_ps param='1e12*t_rise'
.meas tran fall_ps param='1e12*t_fall'
.meas tran ibuf avg i(vbuf) from={8*period} to={12*period}
.meas tran idd_ua param='-1e6*ibuf'
.meas tran power_uw param='-1e6*ibuf*vdd'
.end
