* Delay from a ring edge at p0 to the feedback edge at the PFD

* Corner, cells and run settings, written by the bench command
.include settings.inc

* Supplies, rising over 200 ps: vdd feeds the divider path, vddb the bench's
* loads. The counter's flops float at DC, so the run starts from 0 V
* everywhere, and a supply step at 0 stalled the run at 30 ps. The DC values
* serve the held runs that follow.
Vdd vdd 0 DC {vdd} PWL(0 0 200p {vdd})
Vbench vddb 0 DC {vdd} PWL(0 0 200p {vdd})

* p0 from a sine at the ring's frequency, from 300 ps, squared by an inverter
* the size of a ring phase load. A 1 kOhm source into p0 made the run stall.
Vphase phase_in 0 SIN({vdd/2} {vdd/2} {ring_frequency} 300p 0 0)
Nphase_n p0 phase_in 0 0 nmos_lvt l=20n nfin=2
Nphase_p p0 phase_in vddb vddb pmos_lvt l=20n nfin=3
Cphase p0 0 {0.15f*wire_scale}

* Restore buffer, divide-by-2 and counter, as in the loop
Xrestore vdd 0 p0 div_clock restore_buffer
Xdiv2 vdd 0 div_clock div2_out div2_tspc
Vsel0 sel0_drive 0 0
Rsel0 sel0_drive sel0 1k
Vsel1 sel1_drive 0 0
Rsel1 sel1_drive sel1 1k
Vsel2 sel2_drive 0 {vdd}
Rsel2 sel2_drive sel2 1k
Xcounter vdd 0 div2_out sel0 sel1 sel2 fb div_counter

* fb loads: the PFD and unlock detector inputs
Nfb_n fb_load fb 0 0 nmos_lvt l=20n nfin=2
Nfb_p fb_load fb vddb vddb pmos_lvt l=20n nfin=3
Cfb_load fb_load 0 {0.15f*wire_scale}

.option method=trap
.control
option numdgt=12
set wr_singlescale
set wr_vecnames
* Every node from start on, for the fb path's edge noise
tran 1p $&stop $&start $&max_step uic
wrdata feedback.txt allv
.endc
.end
