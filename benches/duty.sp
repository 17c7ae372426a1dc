* Tile clock path at 45 % and 55 % input duty
*
* The bench command runs this deck with settings.inc beside it, which holds
* fclk (Hz) and the .ic lines that start each corrector's loop. To run it by
* hand at one corner, rerun the deck.sp that `signoff sim signoff/pll.toml
* duty` leaves in a run folder.
.option method=trap

.include settings.inc

.param period={1/fclk}
.param tedge=40p

* Supplies
* The correctors have a source of their own, so their power can be read alone
Vdd vdd 0 {vdd}
Vcorrect vdd_correct 0 {vdd}
Vbench vddb 0 {vdd}

* Slow p0-like clocks through 1 kOhm, one below 50 % and one above
Vin_low in_low_source 0 pulse(0 {vdd} {period/4} {tedge} {tedge} {0.45*period-tedge} {period})
Rin_low in_low_source in_low 1k
Cin_low in_low 0 10f
Vin_high in_high_source 0 pulse(0 {vdd} {period/4} {tedge} {tedge} {0.55*period-tedge} {period})
Rin_high in_high_source in_high 1k
Cin_high in_high 0 10f

* Lock held high by a bench inverter
Ven_source en_source 0 0
Nbench_en_n en en_source 0 0 nmos_lvt l=20n nfin=2
Nbench_en_p en en_source vddb vddb pmos_lvt l=20n nfin=3

* Output path fed 45 %
Xbuffer_low vdd 0 in_low clock_low output_buffer
Xcorrect_low vdd_correct 0 clock_low fixed_low duty_corrector
Xgate_low vdd 0 fixed_low en tile_low tile_gate
Ctile_low tile_low 0 20f

* Output path fed 55 %
Xbuffer_high vdd 0 in_high clock_high output_buffer
Xcorrect_high vdd_correct 0 clock_high fixed_high duty_corrector
Xgate_high vdd 0 fixed_high en tile_high tile_gate
Ctile_high tile_high 0 20f

* Wire loads of the bench's nets
Cbench_in_low in_low 0 {0.15f*wire_scale}
Cbench_in_high in_high 0 {0.15f*wire_scale}
Cbench_clock_low clock_low 0 {0.15f*wire_scale}
Cbench_clock_high clock_high 0 {0.15f*wire_scale}
Cbench_fixed_low fixed_low 0 {0.15f*wire_scale}
Cbench_fixed_high fixed_high 0 {0.15f*wire_scale}
Cbench_en en 0 {0.15f*wire_scale}

* Solver
* 10 GOhm from every node to ground, because the gates' keepers leave the
* operating point at ff without a unique start
.option rshunt=1e10
* A charge tolerance of 0.1 aC in place of 10 aC, because runs stalled at a
* step of 1e-23 s on the input nodes at every step from 10 to 2.5 ps
.option chgtol=1e-16
.end
