* Divide-by-2 bench
* Pass fin_ghz=... on the run_deck command line (a default .param here would override it).

.param tin={1/(fin_ghz*1e9)}
.param tstop={24*tin}

* Supplies, the divider and the two clock drivers on their own
Vdd vdd 0 {vdd}
Vdiv vdd_div 0 {vdd}
Vdrv vdd_drv 0 {vdd}
Vidle vdd_idle 0 {vdd}

* Clock through a restore-buffer-sized inverter
Vin clk_raw 0 pulse(0 {vdd} {tin/2} 20p 20p {tin/2-20p} {tin})
Nmpd clk clk_raw vdd_drv vdd_drv pmos_lvt l=20n nfin=4
Nmnd clk clk_raw 0 0 nmos_lvt l=20n nfin=4
Cwd clk 0 {0.15f*wire_scale}

* Copy of the driver with no load, to take the divider input charge by difference
Nmpi idle clk_raw vdd_idle vdd_idle pmos_lvt l=20n nfin=4
Nmni idle clk_raw 0 0 nmos_lvt l=20n nfin=4
Cwi idle 0 {0.15f*wire_scale}

X1 vdd_div 0 clk q div2_tspc

* Counter as the load, dividing by 8
Vsel sel_low 0 0
Xload vdd 0 q sel_low sel_low sel_high fb div_counter
Vselh sel_high 0 {vdd}

.tran 1p {tstop} uic

* Output frequency over six periods, supply current and clock input capacitance
.meas tran tper trig v(q) val={vdd/2} rise=4 targ v(q) val={vdd/2} rise=10
.meas tran idiv avg i(Vdiv) from={8*tin} to={tstop}
.meas tran idrv avg i(Vdrv) from={8*tin} to={16*tin}
.meas tran iidle avg i(Vidle) from={8*tin} to={16*tin}
.meas tran clk_cin_ff param='(iidle-idrv)/(vdd*fin_ghz*1e9)*1e15'
.meas tran qmax max v(q) from={8*tin} to={tstop}
.meas tran qmin min v(q) from={8*tin} to={tstop}
.meas tran qr20 when v(q)={0.2*vdd} td={8*tin} rise=1
.meas tran qr80 when v(q)={0.8*vdd} td={8*tin} rise=1
.meas tran qf80 when v(q)={0.8*vdd} td={8*tin} fall=1
.meas tran qf20 when v(q)={0.2*vdd} td={8*tin} fall=1
.meas tran q_rise_ps param='(qr80-qr20)*1e12'
.meas tran q_fall_ps param='(qf20-qf80)*1e12'
.meas tran fout_ghz param='6/tper*1e-9'
.meas tran ratio param='fin_ghz*1e9*tper/6'
.meas tran supply_ua param='-idiv*1e6'
.meas tran q_high_v param='qmax'
.meas tran q_low_v param='qmin'
.end
