* Sample delay bench
* Set dly (0 to 31) on the command line
.param tper=4n dly=0

* Decode the delay code
.param b0={floor(dly/1)-2*floor(dly/2)}
.param b1={floor(dly/2)-2*floor(dly/4)}
.param b2={floor(dly/4)-2*floor(dly/8)}
.param b3={floor(dly/8)-2*floor(dly/16)}
.param b4={floor(dly/16)-2*floor(dly/32)}

* Supply and code
Vdd vdd 0 {vdd}
Vd0 d0src 0 {(1-b0)*vdd}
Vd1 d1src 0 {(1-b1)*vdd}
Vd2 d2src 0 {(1-b2)*vdd}
Vd3 d3src 0 {(1-b3)*vdd}
Vd4 d4src 0 {(1-b4)*vdd}

* Drive the code through minimum logic inverters
Nmd0p d0 d0src vdd vdd pmos_lvt l=20n nfin=1
Nmd0n d0 d0src 0 0 nmos_lvt l=20n nfin=1
Nmd1p d1 d1src vdd vdd pmos_lvt l=20n nfin=1
Nmd1n d1 d1src 0 0 nmos_lvt l=20n nfin=1
Nmd2p d2 d2src vdd vdd pmos_lvt l=20n nfin=1
Nmd2n d2 d2src 0 0 nmos_lvt l=20n nfin=1
Nmd3p d3 d3src vdd vdd pmos_lvt l=20n nfin=1
Nmd3n d3 d3src 0 0 nmos_lvt l=20n nfin=1
Nmd4p d4 d4src vdd vdd pmos_lvt l=20n nfin=1
Nmd4n d4 d4src 0 0 nmos_lvt l=20n nfin=1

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
