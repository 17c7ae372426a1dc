* Programmable counter bench
* Pass sel=... and fin_ghz=... (the ring frequency) on the run_deck command line.
* sel steps to sel + 1 (modulo 8) after eight output cycles.

.param tin={1/(fin_ghz*1e9)}
.param tclk={2*tin}
.param m_before={sel > 4 ? 8 : sel + 4}
.param sel_after={sel > 6 ? 0 : sel + 1}
.param tstep={8*m_before*tclk + 3.3*tclk}
.param tstop={tstep + 9*8*tclk}

* Decode the sel bits before and after the step
.param b0={sel - 2*floor(sel/2)}
.param b1={floor(sel/2) - 2*floor(sel/4)}
.param b2={floor(sel/4)}
.param a0={sel_after - 2*floor(sel_after/2)}
.param a1={floor(sel_after/2) - 2*floor(sel_after/4)}
.param a2={floor(sel_after/4)}

* Supplies, the counter on its own
Vdd vdd 0 {vdd}
Vcnt vdd_cnt 0 {vdd}

* Ring clock through a restore-buffer-sized inverter and the divide-by-2
Vin ring_raw 0 pulse(0 {vdd} {tin/2} 20p 20p {tin/2-20p} {tin})
Nmpd ring ring_raw vdd vdd pmos_lvt l=20n nfin=4
Nmnd ring ring_raw 0 0 nmos_lvt l=20n nfin=4
Cwd ring 0 {0.15f*wire_scale}
Xdiv2 vdd 0 ring clk div2_tspc

* Select bits from logic, 1 kOhm source resistance
Vs0 s0_src 0 pwl(0 {b0*vdd} {tstep} {b0*vdd} {tstep+30p} {a0*vdd})
Vs1 s1_src 0 pwl(0 {b1*vdd} {tstep} {b1*vdd} {tstep+30p} {a1*vdd})
Vs2 s2_src 0 pwl(0 {b2*vdd} {tstep} {b2*vdd} {tstep+30p} {a2*vdd})
Rs0 s0_src sel0 1k
Rs1 s1_src sel1 1k
Rs2 s2_src sel2 1k

X1 vdd_cnt 0 clk sel0 sel1 sel2 fb div_counter

* Phase detector and unlock detector inputs
Nmpl1 fbl1 fb vdd vdd pmos_lvt l=20n nfin=2
Nmnl1 fbl1 fb 0 0 nmos_lvt l=20n nfin=2
Nmpl2 fbl2 fb vdd vdd pmos_lvt l=20n nfin=2
Nmnl2 fbl2 fb 0 0 nmos_lvt l=20n nfin=2
Cwl1 fbl1 0 {0.15f*wire_scale}
Cwl2 fbl2 0 {0.15f*wire_scale}

.tran 1p {tstop} uic

* Output edges
* The run starts from every node at 0 V (uic), a power-up state, and the
* first edge counted is the first after four clocks.
.meas tran t1 when v(fb)={vdd/2} td={4*tclk} rise=1
.meas tran t2 when v(fb)={vdd/2} td={4*tclk} rise=2
.meas tran t3 when v(fb)={vdd/2} td={4*tclk} rise=3
.meas tran t4 when v(fb)={vdd/2} td={4*tclk} rise=4
.meas tran t5 when v(fb)={vdd/2} td={4*tclk} rise=5
.meas tran t6 when v(fb)={vdd/2} td={4*tclk} rise=6
.meas tran t7 when v(fb)={vdd/2} td={4*tclk} rise=7
.meas tran t8 when v(fb)={vdd/2} td={4*tclk} rise=8
.meas tran t9 when v(fb)={vdd/2} td={4*tclk} rise=9
.meas tran t10 when v(fb)={vdd/2} td={4*tclk} rise=10
.meas tran t11 when v(fb)={vdd/2} td={4*tclk} rise=11
.meas tran t12 when v(fb)={vdd/2} td={4*tclk} rise=12
.meas tran t13 when v(fb)={vdd/2} td={4*tclk} rise=13
.meas tran tc0 when v(clk)={vdd/2} rise=2

* Ratio before and after the step and the extremes over every cycle
* A glitch through 15 % or 85 % of vdd shifts the count of low or high crossings,
* so glitch_rise_ps and glitch_fall_ps grow from a few ps to a clock period.
.meas tran ratio param='(t5-t2)/(3*tclk)'
.meas tran ratio_after param='(t13-t10)/(3*tclk)'
.meas tran ratio_min param='min(min(min(min(min(t2-t1,t3-t2),t4-t3),min(t5-t4,t6-t5)),min(min(t7-t6,t8-t7),min(t9-t8,t10-t9))),min(min(t11-t10,t12-t11),t13-t12))/tclk'
.meas tran ratio_max param='max(max(max(max(max(t2-t1,t3-t2),t4-t3),max(t5-t4,t6-t5)),max(max(t7-t6,t8-t7),max(t9-t8,t10-t9))),max(max(t11-t10,t12-t11),t13-t12))/tclk'
.meas tran t13_low when v(fb)={0.15*vdd} td={4*tclk} rise=13
.meas tran f12 when v(fb)={vdd/2} td={4*tclk} fall=12
.meas tran f12_high when v(fb)={0.85*vdd} td={4*tclk} fall=12
.meas tran glitch_rise_ps param='(t13-t13_low)*1e12'
.meas tran glitch_fall_ps param='(f12-f12_high)*1e12'
.meas tran delay_ps param='((t6-tc0) - floor((t6-tc0)/tclk)*tclk)*1e12'

* Counter supply current
.meas tran icnt avg i(Vcnt) from={tclk*16} to={tstop}
.meas tran supply_ua param='-icnt*1e6'
.end
