* Loop filter impedance at vctrl for each damping code

* Corner, cells and run settings, written by the bench command
.include settings.inc

* Supply and vref
Vdd vdd 0 {vdd}
Vref vref 0 {vdd/2}
.option rshunt=1e12

* Damping code bits through 1 kOhm, set by the control section, preset off
Vzeta0 zeta0_drive 0 0
Rzeta0 zeta0_drive zeta0 1k
Vzeta1 zeta1_drive 0 0
Rzeta1 zeta1_drive zeta1 1k
Vpreset preset_drive 0 0
Rpreset preset_drive vc_preset 1k

* Hold vctrl at vref for the operating point. The inductor is a short at DC
* and 63 GOhm at 10 kHz, against the filter's 0.9 MOhm there.
Vhold hold 0 {vdd/2}
Lhold hold vctrl 1meg

* AC current into vctrl, so v(vctrl) is the impedance
Iprobe 0 vctrl DC 0 AC 1

* Wire load of vctrl, which the pump carries in the loop
Cwire_vctrl vctrl 0 {0.15f*wire_scale}

Xfilter vctrl 0 vdd zeta0 zeta1 vc_preset vref loop_filter

* Supply level for the code bits
.csparam supply={vdd}

.control
option numdgt=12
set wr_singlescale
set wr_vecnames

* Damping codes 0 to 3
ac dec 20 10k 10g
wrdata zeta0.txt real(v(vctrl)) imag(v(vctrl))
alter vzeta0 dc = $&supply
ac dec 20 10k 10g
wrdata zeta1.txt real(v(vctrl)) imag(v(vctrl))
alter vzeta0 dc = 0
alter vzeta1 dc = $&supply
ac dec 20 10k 10g
wrdata zeta2.txt real(v(vctrl)) imag(v(vctrl))
alter vzeta0 dc = $&supply
ac dec 20 10k 10g
wrdata zeta3.txt real(v(vctrl)) imag(v(vctrl))
.endc
.end
