* Sample delay bench
* Give dly (0 to 31) on the command line. A default here would win over the command line value.
.param tper=4n

* Decode the delay code
.param b0={floor(dly/1)-2*floor(dly/2)}
.param b1={floor(dly/2)-2*floor(dly/4)}
.param b2={floor(dly/4)-2*floor(dly/8)}
.param b3={floor(dly/8)-2*floor(dly/16)}
.param b4={floor(dly/16)-2*floor(dly/32)}

* Supply and code
Vdd vdd 0 {vdd}
Vd0 d0 0 {b0*vdd}
Vd1 d1 0 {b1*vdd}
Vd2 d2 0 {b2*vdd}
Vd3 d3 0 {b3*vdd}
Vd4 d4 0 {b4*vdd}

* Drive the reference through a kit inverter
Vref refsrc 0 pulse({vdd} 0 1n 25p 25p {tper/2-25p} {tper})
Nmdp ref refsrc vdd vdd pmos_lvt l=20n nfin=4
Nmdn ref refsrc 0 0 nmos_lvt l=20n nfin=4
Cref ref 0 {0.15f*wire_scale}

Xdut vdd 0 ref d0 d1 d2 d3 d4 out sample_delay

* Load with a sampler clock buffer
Nmlp outb out vdd vdd pmos_lvt l=20n nfin=2
Nmln outb out 0 0 nmos_lvt l=20n nfin=2
Cload outb 0 1f

.control
tran 1p 5.4n
let half = 0.5*v(vdd)[0]
let low = 0.2*v(vdd)[0]
let high = 0.8*v(vdd)[0]
meas tran delay_s trig v(ref) val=$&half rise=2 targ v(out) val=$&half rise=2
meas tran slew_s trig v(out) val=$&low rise=2 targ v(out) val=$&high rise=2
meas tran ivdd_a avg i(Vdd) from=1n to=5n
let delay_ps = delay_s*1e12
let slew_ps = slew_s*1e12
let supply_ua = -ivdd_a*1e6
echo "delay_ps = $&delay_ps"
echo "slew_ps = $&slew_ps"
echo "supply_ua = $&supply_ua"
.endc
.end
