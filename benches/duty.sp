* Tile clock path from one input duty
*
* The bench command runs this deck with settings.inc beside it, which holds
* fclk (Hz), the input's high share and the .ic lines that start the
* corrector's loop. To run it by hand at one corner, rerun the deck.sp that
* `signoff sim signoff/pll.toml duty` leaves in a run folder.
.option method=trap

.include settings.inc

.param period={1/fclk}
.param tedge=40p

* Supplies
* The corrector has a source of its own, so its power can be read alone
Vdd vdd 0 {vdd}
Vcorrect vdd_correct 0 {vdd}
Vbench vddb 0 {vdd}

* Slow p0-like clock through 1 kOhm, below or above 50 %
Vin in_source 0 pulse(0 {vdd} {period/4} {tedge} {tedge} {input_share*period-tedge} {period})
Rin in_source in 1k
Cin in 0 10f

* Lock held high by a bench inverter
Ven_source en_source 0 0
Nbench_en_n en en_source 0 0 nmos_lvt l=20n nfin=2
Nbench_en_p en en_source vddb vddb pmos_lvt l=20n nfin=3

* Output path
Xbuffer vdd 0 in clock output_buffer
Xcorrect vdd_correct 0 clock fixed duty_corrector
Xgate vdd 0 fixed en tile tile_gate
Ctile tile 0 20f

* Wire loads of the bench's nets
Cbench_in in 0 {0.15f*wire_scale}
Cbench_clock clock 0 {0.15f*wire_scale}
Cbench_fixed fixed 0 {0.15f*wire_scale}
Cbench_en en 0 {0.15f*wire_scale}

* Solver
* 10 GOhm from every node to ground, because the gates' keepers leave the
* operating point at ff without a unique start
.option rshunt=1e10
* A charge tolerance of 0.1 aC in place of 10 aC, because runs stalled at a
* step of 1e-23 s on the input nodes at every step from 10 to 2.5 ps
.option chgtol=1e-16
.end
