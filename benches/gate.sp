* Tile gates on the open ring through lock and an N step
*
* The loop is open: the pump is off and vctrl starts at its lock value on the
* filter, which then holds it. The bench command runs this deck with
* settings.inc beside it, which holds the code drivers and their N step, the
* .ic lines of the filter, and every tile gate with its lock driver and load.
* To run it by hand at one corner, rerun the deck.sp that
* `signoff sim signoff/pll.toml gate` leaves in a run folder.
.option method=trap

.include settings.inc

* Supplies
* vdd feeds the IP, vddb feeds the bench's drivers and loads, vdd_tile the tile gates
Vdd vdd 0 {vdd}
Vbench vddb 0 {vdd}

* Tile gate supply, rising with a 0.2 ns time constant
* With the gates powered, no operating point was found at ss, so they power up
* in the transient with their en held low, as a tile would. A PWL ramp
* stalled the run at its corner.
Btile vdd_tile 0 V={vdd*(1-exp(-time/0.2n))}

* Bias, pump held off, and the filter that holds vctrl
xbias vdd 0 ibias_cp ibias_vi vref bias
xpump vdd 0 up upb dn dnb pump_en0 icp0 icp1 icp2 icp3 icp4 icp5 icp6 icp7 ibias_cp vctrl charge_pump
xfilter vctrl 0 vdd zeta0 zeta1 vc_preset0 vref loop_filter

* Oscillator and the tile path
xvi vdd 0 vctrl vref ibias_vi gain0 gain1 gain2 gain3 gain4 gain5 gain6 gain7
+ offset0 offset1 offset2 offset3 offset4 offset5 offset6 offset7 band0 band1 band2 band3 fast_settle0
+ vbn vbp vi_converter
xring vdd 0 vbn vbp p0 p1 p2 ring
xrestore vdd 0 p0 div_clock restore_buffer
xout vdd 0 p0 buffered output_buffer
xduty vdd 0 buffered clk duty_corrector

* PFD outputs held idle
Rstub_up up 0 1k
Rstub_dn dn 0 1k
Rstub_upb upb vdd 1k
Rstub_dnb dnb vdd 1k
Cstub_up up 0 {0.15f*wire_scale}
Cstub_dn dn 0 {0.15f*wire_scale}
Cstub_upb upb 0 {0.15f*wire_scale}
Cstub_dnb dnb 0 {0.15f*wire_scale}

* Start the oscillation with a 2 fC kick into p0
Ikick 0 p0 PWL(0 0 5p 100u 25p 100u 30p 0)

* Gate loads equal to the inputs of the divider and phase sampler
Nbench_divider_load_n divider_load div_clock 0 0 nmos_lvt l=20n nfin=4
Nbench_divider_load_p divider_load div_clock vddb vddb pmos_lvt l=20n nfin=4
Nbench_sampler_load0_n sampler_load0 p0 0 0 nmos_lvt l=20n nfin=1
Nbench_sampler_load0_p sampler_load0 p0 vddb vddb pmos_lvt l=20n nfin=2
Nbench_sampler_load1_n sampler_load1 p1 0 0 nmos_lvt l=20n nfin=1
Nbench_sampler_load1_p sampler_load1 p1 vddb vddb pmos_lvt l=20n nfin=2
Nbench_sampler_load2_n sampler_load2 p2 0 0 nmos_lvt l=20n nfin=1
Nbench_sampler_load2_p sampler_load2 p2 vddb vddb pmos_lvt l=20n nfin=2

* Wire loads of the bench's nets
Cbench_divider_load divider_load 0 {0.15f*wire_scale}
Cbench_sampler_load0 sampler_load0 0 {0.15f*wire_scale}
Cbench_sampler_load1 sampler_load1 0 {0.15f*wire_scale}
Cbench_sampler_load2 sampler_load2 0 {0.15f*wire_scale}

* Clock load of tile gates held closed
* The step run keeps one tile gate and puts this load in place of the others,
* so that clk carries the same load as in the opening run. Each device stands
* for the same device of `count` closed gates in parallel, and the NAND's
* enable is held low.
.subckt closed_gate_load clk vdd count=1
Nbench_clock_bar_n clock_bar clk 0 0 nmos_lvt l=20n nfin={2*count}
Nbench_clock_bar_p clock_bar clk vdd vdd pmos_lvt l=20n nfin={3*count}
Nbench_clock_n clock clock_bar 0 0 nmos_lvt l=20n nfin={4*count}
Nbench_clock_p clock clock_bar vdd vdd pmos_lvt l=20n nfin={6*count}
Nbench_and_clock_n and_bar clk and_stack 0 nmos_lvt l=20n nfin={4*count}
Nbench_and_open_n and_stack 0 0 0 nmos_lvt l=20n nfin={4*count}
Nbench_and_clock_p and_bar clk vdd vdd pmos_lvt l=20n nfin={3*count}
Nbench_and_open_p and_bar 0 vdd vdd pmos_lvt l=20n nfin={3*count}
Cbench_clock_bar clock_bar 0 {0.15f*wire_scale*count}
Cbench_clock clock 0 {0.15f*wire_scale*count}
Cbench_and_bar and_bar 0 {0.15f*wire_scale*count}
Cbench_and_stack and_stack 0 {0.15f*wire_scale*count}
.ends closed_gate_load

* Solver
* 10 GOhm from every node to ground and gmin stepping first, as on the
* oscillator deck. KLU found the operating point at ss with doubled wires,
* where the default solver failed at 10 and 1 GOhm, and it ran a 3 ns trial
* in 21 s against 39 s (folder gg-op-ssw2).
.option rshunt=1e10 noopiter klu
.end
