* Sample delay bench
.param tper=4n

* Supply
Vdd vdd 0 {vdd}

* Step the code 0.5 ns after each reference edge, as the logic does, so that
* code k is timed on reference edge k + 2. A code that changes while the line
* is low shares the idle loads' charge (held at vdd) with the line and can add
* a sampler clock edge. Each source is the complement of its bit, because the
* drivers invert it.
Vd0 d0src 0 pulse({vdd} 0 5.5n 25p 25p {4n-25p} 8n)
Vd1 d1src 0 pulse({vdd} 0 9.5n 25p 25p {8n-25p} 16n)
Vd2 d2src 0 pulse({vdd} 0 17.5n 25p 25p {16n-25p} 32n)
Vd3 d3src 0 pulse({vdd} 0 33.5n 25p 25p {32n-25p} 64n)
Vd4 d4src 0 pulse({vdd} 0 65.5n 25p 25p {64n-25p} 128n)

* Drive the code through logic inverters
* One fin a unit cell of the bit, as the logic's drivers will be
Nmd0p d0 d0src vdd vdd pmos_lvt l=20n nfin=1
Nmd0n d0 d0src 0 0 nmos_lvt l=20n nfin=1
Nmd1p d1 d1src vdd vdd pmos_lvt l=20n nfin=2
Nmd1n d1 d1src 0 0 nmos_lvt l=20n nfin=2
Nmd2p d2 d2src vdd vdd pmos_lvt l=20n nfin=4
Nmd2n d2 d2src 0 0 nmos_lvt l=20n nfin=4
Nmd3p d3 d3src vdd vdd pmos_lvt l=20n nfin=8
Nmd3n d3 d3src 0 0 nmos_lvt l=20n nfin=8
Nmd4p d4 d4src vdd vdd pmos_lvt l=20n nfin=16
Nmd4n d4 d4src 0 0 nmos_lvt l=20n nfin=16
Cwd0 d0 0 {0.15f*wire_scale}
Cwd1 d1 0 {0.15f*wire_scale}
Cwd2 d2 0 {0.15f*wire_scale}
Cwd3 d3 0 {0.15f*wire_scale}
Cwd4 d4 0 {0.15f*wire_scale}

* Drive the reference through an inverter
Vref refsrc 0 pulse({vdd} 0 1n 25p 25p {tper/2-25p} {tper})
Nmdp ref refsrc vdd vdd pmos_lvt l=20n nfin=4
Nmdn ref refsrc 0 0 nmos_lvt l=20n nfin=4
Cref ref 0 {0.15f*wire_scale}

Xdut vdd 0 ref d0 d1 d2 d3 d4 out sample_delay

* Load with the phase sampler's clock input
Nmlp outb out vdd vdd pmos_lvt l=20n nfin=2
Nmln outb out 0 0 nmos_lvt l=20n nfin=2
Cload outb 0 1f

* Allow 500 iterations a time point. With the default 10 the ff run stalled
* at a reference edge 11 ns in.
.option itl4=500

.control
* Measure every code
tran 1p 130n
let half = 0.5*v(vdd)[0]
set half = "$&half"
let delays = vector(32)
let steps = vector(31)
let code = 0
while code < 32
  let edge = code + 2
  meas tran delay_s trig v(ref) val=$half rise=$&edge targ v(out) val=$half rise=$&edge
  let delays[code] = delay_s
  echo "code $&code: $&delay_s s"
  let code = code + 1
end

* Range and steps
let code = 0
while code < 31
  let steps[code] = delays[code+1] - delays[code]
  let code = code + 1
end
let range_ps = (delays[31] - delays[0])*1e12
let step_min_ps = vecmin(steps)*1e12
let step_max_ps = vecmax(steps)*1e12
let delay0_ps = delays[0]*1e12
echo "delay0_ps = $&delay0_ps"
echo "range_ps = $&range_ps"
echo "step_min_ps = $&step_min_ps"
echo "step_max_ps = $&step_max_ps"
.endc
.end
