* Phase sampler bench
.param tclk_ps=0
.param tring=250p
.param tedge=35p
.param thold=4n
.param tfirst={500p+tclk_ps*1p+tring/2}
.param tsecond={tfirst+3.5*tring}

Vdd vdd 0 {vdd}

* Ring phases 120 degrees apart, each through 1 kOhm
Vp0 p0src 0 pulse(0 {vdd} {0*tring/3-tedge/2} {tedge} {tedge} {tring/2-tedge} {tring})
Vp1 p1src 0 pulse(0 {vdd} {1*tring/3-tedge/2} {tedge} {tedge} {tring/2-tedge} {tring})
Vp2 p2src 0 pulse(0 {vdd} {2*tring/3-tedge/2} {tedge} {tedge} {tring/2-tedge} {tring})
Rp0 p0src p0 1k
Rp1 p1src p1 1k
Rp2 p2src p2 1k

* Same phases into a copy with its clock held low, for the disturbance
Rq0 p0src q0 1k
Rq1 p1src q1 1k
Rq2 p2src q2 1k

* Drive the clock like the delay line output
* The first edge comes half a ring cycle early to set the opposite state, then the clock runs at the reference rate with equal halves.
Vck cksrc 0 pwl(0 {vdd} {tfirst-12.5p} {vdd} {tfirst+12.5p} 0 {tfirst+287.5p} 0 {tfirst+312.5p} {vdd}
+ {tsecond-12.5p} {vdd} {tsecond+12.5p} 0 {tsecond+thold/2-12.5p} 0 {tsecond+thold/2+12.5p} {vdd}
+ {tsecond+thold-12.5p} {vdd} {tsecond+thold+12.5p} 0)
Nmcp clk cksrc vdd vdd pmos_lvt l=20n nfin=4
Nmcn clk cksrc 0 0 nmos_lvt l=20n nfin=4
Cck clk 0 {0.15f*wire_scale}

Xdut vdd 0 clk p0 p1 p2 s0 s1 s2 phase_sampler
Xquiet vdd 0 0 q0 q1 q2 t0 t1 t2 phase_sampler

* Logic load
Cs0 s0 0 1f
Cs1 s1 0 1f
Cs2 s2 0 1f
Ct0 t0 0 1f
Ct1 t1 0 1f
Ct2 t2 0 1f

.tran 0.5p {tsecond+thold+100p}

.control
run
let half = 0.5*v(vdd)[0]
meas tran tc1 when v(clk)=$&half rise=1
meas tran tc2 when v(clk)=$&half rise=2
meas tran tc3 when v(clk)=$&half rise=3

* Read the ideal state at the clock edge and the sampled state before the next edge
let tread1 = tc1 + 400e-12
let tread2 = tc2 + 400e-12
let tread3 = tc3 - 20e-12
meas tran a0 find v(s0) at=$&tread1
meas tran a1 find v(s1) at=$&tread1
meas tran a2 find v(s2) at=$&tread1
meas tran b0 find v(s0) at=$&tread2
meas tran b1 find v(s1) at=$&tread2
meas tran b2 find v(s2) at=$&tread2
meas tran c0 find v(s0) at=$&tread3
meas tran c1 find v(s1) at=$&tread3
meas tran c2 find v(s2) at=$&tread3
meas tran e0 find v(p0src) at=$&tc2
meas tran e1 find v(p1src) at=$&tc2
meas tran e2 find v(p2src) at=$&tc2
let state = 100*(b0 gt half) + 10*(b1 gt half) + (b2 gt half)
let ideal = 100*(e0 gt half) + 10*(e1 gt half) + (e2 gt half)
let held = 100*(c0 gt half) + 10*(c1 gt half) + (c2 gt half)
let flips = (a0 gt half) ne (b0 gt half)
let flips = flips + ((a1 gt half) ne (b1 gt half)) + ((a2 gt half) ne (b2 gt half))

* Check the output levels against the threshold, after settling and after the hold
let margin0 = abs(b0 - half)
let margin1 = abs(b1 - half)
let margin2 = abs(b2 - half)
let margin01 = (margin0 + margin1 - abs(margin0 - margin1))/2
let level_mv = 1000*(margin01 + margin2 - abs(margin01 - margin2))/2
let margin0 = abs(c0 - half)
let margin1 = abs(c1 - half)
let margin2 = abs(c2 - half)
let margin01 = (margin0 + margin1 - abs(margin0 - margin1))/2
let hold_mv = 1000*(margin01 + margin2 - abs(margin01 - margin2))/2

* Compare clocked and quiet phases around the second edge
let tfrom = tc2 - 50e-12
let tto = tc2 + 150e-12
let k0 = abs(v(p0) - v(q0))
let k1 = abs(v(p1) - v(q1))
let k2 = abs(v(p2) - v(q2))
meas tran m0 max k0 from=$&tfrom to=$&tto
meas tran m1 max k1 from=$&tfrom to=$&tto
meas tran m2 max k2 from=$&tfrom to=$&tto
let m01 = (m0 + m1 + abs(m0 - m1))/2
let disturb_mv = 1000*(m01 + m2 + abs(m01 - m2))/2

* Time the slowest output after the second edge
meas tran q0 when v(s0)=$&half td=$&tc2 cross=1
meas tran q1 when v(s1)=$&half td=$&tc2 cross=1
meas tran q2 when v(s2)=$&half td=$&tc2 cross=1
let q01 = (q0 + q1 + abs(q0 - q1))/2
let clk_to_q_ps = 1e12*((q01 + q2 + abs(q01 - q2))/2 - tc2)

* Average the supply current over one reference cycle
meas tran ivdd avg i(Vdd) from=$&tc2 to=$&tc3
let ivdd_ua = -1e6*ivdd

echo "state = $&state"
echo "ideal_state = $&ideal"
echo "held_state = $&held"
echo "bits_flipped = $&flips"
echo "level_margin_mv = $&level_mv"
echo "hold_margin_mv = $&hold_mv"
echo "disturb_mv = $&disturb_mv"
echo "clk_to_q_ps = $&clk_to_q_ps"
echo "ivdd_ua = $&ivdd_ua"
.endc
.end
