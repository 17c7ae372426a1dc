* Tile clock gate
.subckt tile_gate vdd vss clk en out

* Buffer the local clock
* Two and three fins, the smallest pair that keeps the flop clocks sharp at ss
Nmn_clock_bar clock_bar clk vss vss nmos_lvt l=20n nfin=2
Nmp_clock_bar clock_bar clk vdd vdd pmos_lvt l=20n nfin=3
* Four and six fins for the eight clocked gates it drives
Nmn_clock clock clock_bar vss vss nmos_lvt l=20n nfin=4
Nmp_clock clock clock_bar vdd vdd pmos_lvt l=20n nfin=6

* First synchroniser stage
* A falling-edge flop with its data tied high, cleared while en is low.
* Master pass gate at one fin, since it only passes vdd
Nmn_first_pass first_master clock vdd vss nmos_lvt l=20n nfin=1
Nmp_first_pass first_master clock_bar vdd vdd pmos_lvt l=20n nfin=1
* Clear gate at two fins, series pull-down with en
Nmn_first_nand_m first_master_bar first_master first_stack vss nmos_lvt l=20n nfin=2
Nmn_first_nand_en first_stack en vss vss nmos_lvt l=20n nfin=2
Nmp_first_nand_m first_master_bar first_master vdd vdd pmos_lvt l=20n nfin=2
Nmp_first_nand_en first_master_bar en vdd vdd pmos_lvt l=20n nfin=2
* Master keeper at one fin, enabled while clk is low
Nmp_first_keep_a first_keep_p first_master_bar vdd vdd pmos_lvt l=20n nfin=1
Nmp_first_keep_b first_master clock first_keep_p vdd pmos_lvt l=20n nfin=1
Nmn_first_keep_b first_master clock_bar first_keep_n vss nmos_lvt l=20n nfin=1
Nmn_first_keep_a first_keep_n first_master_bar vss vss nmos_lvt l=20n nfin=1
* Slave pass gate at two fins, transparent while clk is low
Nmn_first_slave first_slave clock_bar first_master_bar vss nmos_lvt l=20n nfin=2
Nmp_first_slave first_slave clock first_master_bar vdd pmos_lvt l=20n nfin=2
* Slave keeper at one fin, a clocked NAND with en that holds the output low while en is low
Nmp_first_hold_q first_hold_p first_q vdd vdd pmos_lvt l=20n nfin=1
Nmp_first_hold_en first_hold_p en vdd vdd pmos_lvt l=20n nfin=1
Nmp_first_hold_clock first_slave clock_bar first_hold_p vdd pmos_lvt l=20n nfin=1
Nmn_first_hold_clock first_slave clock first_hold_n vss nmos_lvt l=20n nfin=1
Nmn_first_hold_q first_hold_n first_q first_hold_m vss nmos_lvt l=20n nfin=1
Nmn_first_hold_en first_hold_m en vss vss nmos_lvt l=20n nfin=1
* Output at two fins, which drives only the second stage's pass gate
Nmn_first_q first_q first_slave vss vss nmos_lvt l=20n nfin=2
Nmp_first_q first_q first_slave vdd vdd pmos_lvt l=20n nfin=2

* Second synchroniser stage
* A falling-edge flop whose master clears only while en and clk are both
* low. The slave is transparent then, so the stage can clear only in a low
* phase, and a falling en can never cut a high pulse short.
Nmn_second_pass second_master clock first_q vss nmos_lvt l=20n nfin=1
Nmp_second_pass second_master clock_bar first_q vdd pmos_lvt l=20n nfin=1
* Clear gate at two fins, its pull-up arms each two deep
Nmn_second_gate_m second_master_bar second_master second_stack vss nmos_lvt l=20n nfin=2
Nmn_second_gate_en second_stack en vss vss nmos_lvt l=20n nfin=2
Nmn_second_gate_clock second_stack clock vss vss nmos_lvt l=20n nfin=2
Nmp_second_gate_m second_master_bar second_master vdd vdd pmos_lvt l=20n nfin=2
Nmp_second_gate_en second_clear en vdd vdd pmos_lvt l=20n nfin=2
Nmp_second_gate_clock second_master_bar clock second_clear vdd pmos_lvt l=20n nfin=2
* Master keeper at one fin, enabled while clk is low
Nmp_second_keep_a second_keep_p second_master_bar vdd vdd pmos_lvt l=20n nfin=1
Nmp_second_keep_b second_master clock second_keep_p vdd pmos_lvt l=20n nfin=1
Nmn_second_keep_b second_master clock_bar second_keep_n vss nmos_lvt l=20n nfin=1
Nmn_second_keep_a second_keep_n second_master_bar vss vss nmos_lvt l=20n nfin=1
* Slave pass gate at two fins, as in the first stage
Nmn_second_slave second_slave clock_bar second_master_bar vss nmos_lvt l=20n nfin=2
Nmp_second_slave second_slave clock second_master_bar vdd pmos_lvt l=20n nfin=2
* Slave keeper at one fin, enabled while clk is high
Nmp_second_hold_a second_hold_p second_q vdd vdd pmos_lvt l=20n nfin=1
Nmp_second_hold_b second_slave clock_bar second_hold_p vdd pmos_lvt l=20n nfin=1
Nmn_second_hold_b second_slave clock second_hold_n vss nmos_lvt l=20n nfin=1
Nmn_second_hold_a second_hold_n second_q vss vss nmos_lvt l=20n nfin=1
* Output at two fins, which drives only the latch's pass gate
Nmn_second_q second_q second_slave vss vss nmos_lvt l=20n nfin=2
Nmp_second_q second_q second_slave vdd vdd pmos_lvt l=20n nfin=2

* Enable latch
* Pass gate at two fins, transparent while clk is low
Nmn_latch_pass latch clock_bar second_q vss nmos_lvt l=20n nfin=2
Nmp_latch_pass latch clock second_q vdd pmos_lvt l=20n nfin=2
* Inverter at two fins, driving the keeper and the enable buffer
Nmn_latch_bar latch_bar latch vss vss nmos_lvt l=20n nfin=2
Nmp_latch_bar latch_bar latch vdd vdd pmos_lvt l=20n nfin=2
* Keeper at one fin, enabled while clk is high
Nmp_latch_keep_a latch_keep_p latch_bar vdd vdd pmos_lvt l=20n nfin=1
Nmp_latch_keep_b latch clock_bar latch_keep_p vdd pmos_lvt l=20n nfin=1
Nmn_latch_keep_b latch clock latch_keep_n vss nmos_lvt l=20n nfin=1
Nmn_latch_keep_a latch_keep_n latch_bar vss vss nmos_lvt l=20n nfin=1
* Enable buffer at two fins into the AND gate's static input
Nmn_open open latch_bar vss vss nmos_lvt l=20n nfin=2
Nmp_open open latch_bar vdd vdd pmos_lvt l=20n nfin=3

* AND the clock with the latched enable
* The synchroniser moves only after a falling edge, so the latch output is
* settled a whole low phase before clk rises into this gate.
* Series pull-down at four fins, clk on the device next to the output
Nmn_and_clock and_bar clk and_stack vss nmos_lvt l=20n nfin=4
Nmn_and_open and_stack open vss vss nmos_lvt l=20n nfin=4
* Pull-ups at three fins, near the rise and fall balance of the series pair
Nmp_and_clock and_bar clk vdd vdd pmos_lvt l=20n nfin=3
Nmp_and_open and_bar open vdd vdd pmos_lvt l=20n nfin=3

* Drive the tile load
* Fan-out of about three a stage up to the 20 fF tile load
Nmn_drive1 drive1 and_bar vss vss nmos_lvt l=20n nfin=5
Nmp_drive1 drive1 and_bar vdd vdd pmos_lvt l=20n nfin=7
Nmn_drive2 drive2 drive1 vss vss nmos_lvt l=20n nfin=14
Nmp_drive2 drive2 drive1 vdd vdd pmos_lvt l=20n nfin=21
* Last stage at 40 and 60 fins for edges near 20 ps into 20 fF at ss
Nmn_out out drive2 vss vss nmos_lvt l=20n nfin=40
Nmp_out out drive2 vdd vdd pmos_lvt l=20n nfin=60

* Wire load
Cw_clock_bar clock_bar vss {0.15f*wire_scale}
Cw_clock clock vss {0.15f*wire_scale}
Cw_first_master first_master vss {0.15f*wire_scale}
Cw_first_master_bar first_master_bar vss {0.15f*wire_scale}
Cw_first_stack first_stack vss {0.15f*wire_scale}
Cw_first_keep_p first_keep_p vss {0.15f*wire_scale}
Cw_first_keep_n first_keep_n vss {0.15f*wire_scale}
Cw_first_slave first_slave vss {0.15f*wire_scale}
Cw_first_hold_p first_hold_p vss {0.15f*wire_scale}
Cw_first_hold_n first_hold_n vss {0.15f*wire_scale}
Cw_first_hold_m first_hold_m vss {0.15f*wire_scale}
Cw_first_q first_q vss {0.15f*wire_scale}
Cw_second_master second_master vss {0.15f*wire_scale}
Cw_second_master_bar second_master_bar vss {0.15f*wire_scale}
Cw_second_stack second_stack vss {0.15f*wire_scale}
Cw_second_clear second_clear vss {0.15f*wire_scale}
Cw_second_keep_p second_keep_p vss {0.15f*wire_scale}
Cw_second_keep_n second_keep_n vss {0.15f*wire_scale}
Cw_second_slave second_slave vss {0.15f*wire_scale}
Cw_second_hold_p second_hold_p vss {0.15f*wire_scale}
Cw_second_hold_n second_hold_n vss {0.15f*wire_scale}
Cw_second_q second_q vss {0.15f*wire_scale}
Cw_latch latch vss {0.15f*wire_scale}
Cw_latch_bar latch_bar vss {0.15f*wire_scale}
Cw_latch_keep_p latch_keep_p vss {0.15f*wire_scale}
Cw_latch_keep_n latch_keep_n vss {0.15f*wire_scale}
Cw_open open vss {0.15f*wire_scale}
Cw_and_bar and_bar vss {0.15f*wire_scale}
Cw_and_stack and_stack vss {0.15f*wire_scale}
Cw_drive1 drive1 vss {0.15f*wire_scale}
Cw_drive2 drive2 vss {0.15f*wire_scale}
Cw_out out vss {0.15f*wire_scale}
.ends tile_gate
