* Oscillator on its real loads
* The bench command includes a generated setting ahead of this deck: the code words, and the
* parameters control_offset (V), ripple (V amplitude on vdd) and ripple_frequency (Hz).

* Supplies
* vdd feeds the IP and may carry a ripple, vddb feeds the bench's loads and stays clean
Vdd vdd 0 DC {vdd} SIN({vdd} {ripple} {ripple_frequency} 0 0 0)
Vbench vddb 0 {vdd}
* 10 GOhm from every node to ground (under 0.1 nA anywhere). With 1 TOhm, operating points at
* -40 C failed at some codes, because some nodes are held by little more than leakage there.
* Start every operating point with gmin stepping. At ss, band 3 and offset 255, the plain first
* Newton pass left the search where gmin and source stepping could not recover.
.option rshunt=1e10 noopiter

* Bias and the control voltage, held at an offset from vref
Xbias vdd 0 ibias_cp ibias_vi vref bias
Vcontrol vctrl vref {control_offset}

* Oscillator and the blocks it drives directly
Xvi vdd 0 vctrl vref ibias_vi gain0 gain1 gain2 gain3 gain4 gain5 gain6 gain7
+ offset0 offset1 offset2 offset3 offset4 offset5 offset6 offset7 band0 band1 band2 band3 fast_settle0 vbn vbp vi_converter
Xring vdd 0 vbn vbp p0 p1 p2 ring
Xrestore vdd 0 p0 div_clock restore_buffer
Xout vdd 0 p0 tile output_buffer
Ctile tile 0 20f

* Start the oscillation with a 2 fC kick into p0
* The operating point holds the ring at its balanced state, which converges reliably where a
* forced phase did not, and the kick starts every run at the same instant.
Ikick 0 p0 PWL(0 0 5p 100u 25p 100u 30p 0)

* Gate loads equal to the inputs of the divider, phase sampler and pump
Nbench_divider_load_n divider_load div_clock 0 0 nmos_lvt l=20n nfin=4
Nbench_divider_load_p divider_load div_clock vddb vddb pmos_lvt l=20n nfin=4
Nbench_sampler_load0_n sampler_load0 p0 0 0 nmos_lvt l=20n nfin=1
Nbench_sampler_load0_p sampler_load0 p0 vddb vddb pmos_lvt l=20n nfin=2
Nbench_sampler_load1_n sampler_load1 p1 0 0 nmos_lvt l=20n nfin=1
Nbench_sampler_load1_p sampler_load1 p1 vddb vddb pmos_lvt l=20n nfin=2
Nbench_sampler_load2_n sampler_load2 p2 0 0 nmos_lvt l=20n nfin=1
Nbench_sampler_load2_p sampler_load2 p2 vddb vddb pmos_lvt l=20n nfin=2
Nbench_pump_load ibias_cp ibias_cp 0 0 nmos_lvt l=40n nfin=9

* Wire loads of the bench's nets
Cbench_divider_load divider_load 0 {0.15f*wire_scale}
Cbench_sampler_load0 sampler_load0 0 {0.15f*wire_scale}
Cbench_sampler_load1 sampler_load1 0 {0.15f*wire_scale}
Cbench_sampler_load2 sampler_load2 0 {0.15f*wire_scale}
