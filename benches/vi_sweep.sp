* V-to-I offset sweep at three bands
* The bench command includes a generated setting ahead of this deck, with the band and gain
* words of the three chains (low_band, middle_band, high_band, gain), fast_settle0 and the
* offset drivers.
* Each chain has its own bias and ring, and a probe device copies one NMOS starving
* device of the ring with its drain held at half of vdd.

* Supply
Vdd vdd 0 {vdd}
* 1 GOhm from every node to ground, as in the oscillator deck. It moves an offset step by under 1 %
* of an LSB.
.option rshunt=1e9
* Converge to 1e-4. At the default 1e-3 the point at code 255 settled up to 11 % of the
* offset's full scale away from its solution (the 250 kOhm filter node 3 to 5 mV off), and
* the error moved with device draws far from the offset path, such as a band switch that is
* off. At 2e-5 and 1e-5 some seeds' sweeps failed or still kept a wrong point, so the bench
* sweeps both ways and settles any point where the two part by a third sweep at 2e-5.
.option reltol=1e-4

* Offset word by index. The generated setting holds one driver a bit, Boffset0 to Boffset7
* on nodes offset0_drive to offset7_drive, shared by the three chains. Sweeping Vup walks
* the index up, and sweeping Vdown with Vup at the last index walks it down again.
Vup up 0 0
Vdown down 0 0
Bword word 0 V=v(up)-v(down)
Roffset0 offset0_drive offset0 1k
Roffset1 offset1_drive offset1 1k
Roffset2 offset2_drive offset2 1k
Roffset3 offset3_drive offset3 1k
Roffset4 offset4_drive offset4 1k
Roffset5 offset5_drive offset5 1k
Roffset6 offset6_drive offset6 1k
Roffset7 offset7_drive offset7 1k

* Low band chain
Xbias_low vdd 0 ibias_cp_low ibias_vi_low vref_low bias
Nbench_pump_load_low ibias_cp_low ibias_cp_low 0 0 nmos_lvt l=40n nfin=9
Vcontrol_low vctrl_low vref_low 0
Xvi_low vdd 0 vctrl_low vref_low ibias_vi_low gain0 gain1 gain2 gain3 gain4 gain5 gain6 gain7
+ offset0 offset1 offset2 offset3 offset4 offset5 offset6 offset7
+ low_band0 low_band1 low_band2 low_band3 fast_settle0 vbn_low vbp_low vi_converter
Xring_low vdd 0 vbn_low vbp_low p0_low p1_low p2_low ring
Nbench_probe_low probe_low vbn_low 0 0 nmos_lvt l=40n nfin=320
Vprobe_low probe_low 0 {vdd/2}

* Middle band chain
Xbias_middle vdd 0 ibias_cp_middle ibias_vi_middle vref_middle bias
Nbench_pump_load_middle ibias_cp_middle ibias_cp_middle 0 0 nmos_lvt l=40n nfin=9
Vcontrol_middle vctrl_middle vref_middle 0
Xvi_middle vdd 0 vctrl_middle vref_middle ibias_vi_middle gain0 gain1 gain2 gain3 gain4 gain5 gain6 gain7
+ offset0 offset1 offset2 offset3 offset4 offset5 offset6 offset7
+ middle_band0 middle_band1 middle_band2 middle_band3 fast_settle0 vbn_middle vbp_middle vi_converter
Xring_middle vdd 0 vbn_middle vbp_middle p0_middle p1_middle p2_middle ring
Nbench_probe_middle probe_middle vbn_middle 0 0 nmos_lvt l=40n nfin=320
Vprobe_middle probe_middle 0 {vdd/2}

* High band chain
Xbias_high vdd 0 ibias_cp_high ibias_vi_high vref_high bias
Nbench_pump_load_high ibias_cp_high ibias_cp_high 0 0 nmos_lvt l=40n nfin=9
Vcontrol_high vctrl_high vref_high 0
Xvi_high vdd 0 vctrl_high vref_high ibias_vi_high gain0 gain1 gain2 gain3 gain4 gain5 gain6 gain7
+ offset0 offset1 offset2 offset3 offset4 offset5 offset6 offset7
+ high_band0 high_band1 high_band2 high_band3 fast_settle0 vbn_high vbp_high vi_converter
Xring_high vdd 0 vbn_high vbp_high p0_high p1_high p2_high ring
Nbench_probe_high probe_high vbn_high 0 0 nmos_lvt l=40n nfin=320
Vprobe_high probe_high 0 {vdd/2}
