* Bias reference
.subckt bias vdd vss ibias_cp ibias_vi vref

* Mirror the core current, long and wide for output resistance at a 0.2 V drop
Nmp1 vbp vbp vdd vdd pmos_lvt l=200n nfin=16
Nmp2 vgate vbp vdd vdd pmos_lvt l=200n nfin=16
Nmp3 vsense vbp vdd vdd pmos_lvt l=200n nfin=16

* Set the current as Vgs over R, long sense device to bring Vgs near its flat point
Nmn1 vsense vgate vss vss nmos_lvt l=200n nfin=4
* 74k gives 5 uA per core branch at the typical Vgs of 0.37 V
R1 vgate vss {74k*res_scale}

* Close the loop through the diode branch, same fins as the sense device
Nmn2 vbp vsense vss vss nmos_lvt l=40n nfin=4

* Make vsense the dominant pole, 1 pF keeps the loop stable at every corner
C9 vsense vss {1p*cap_scale}

* Feed about 20 nA into vsense, so the core's zero-current state is no DC solution
* The operating-point search could end in that state, or fail near it, at some codes and
* crossings of the oscillator decks, where an ideal bias current converged every time.
Rstart vdd vsense {20meg*res_scale}

* Decouple the mirror gate line to vdd. Without it the oscillator bench at ff
* stalled at this node in every attempt at band 6, whatever the step size.
C14 vbp vdd {50f*cap_scale}

* Pull vkick up weakly, about 30 nA, so the detector below overrides it
Rpull vdd vkick {20meg*res_scale}

* Detect a dead core from vgate, wide so vkick sits within a few mV of vss in operation
Nmn3 vkick vgate vss vss nmos_lvt l=40n nfin=8

* Invert with a low threshold, strong pull-down against a single fin
Nmp6 vkickb vkick vdd vdd pmos_lvt l=40n nfin=1
Nmn4 vkickb vkick vss vss nmos_lvt l=40n nfin=4

* Kick vsense through a capacitor while the core is dead
* The capacitor keeps the detector out of the operating point. Wired straight to vsense, its
* loop around the core's zero-current state stopped the search at some codes of the oscillator
* decks. 1 pF against vsense's 1 pF lifts vsense by about half of vdd.
Nmp7 kick vkickb vdd vdd pmos_lvt l=40n nfin=1
Rkick kick vss {10meg*res_scale}
Ckick kick vsense {1p*cap_scale}

* Source twice the core current into each consumer
Nmp8 ibias_cp vbp vdd vdd pmos_lvt l=200n nfin=32
Nmp9 ibias_vi vbp vdd vdd pmos_lvt l=200n nfin=32

* Divide the supply for vref, 50k source resistance
R2 vdd vref {100k*res_scale}
R3 vref vss {100k*res_scale}
C1 vref vss {8p*cap_scale}

* Wire load on every driven net
C2 vbp vss {0.15f*wire_scale}
C3 vgate vss {0.15f*wire_scale}
C4 vsense vss {0.15f*wire_scale}
C6 vkick vss {0.15f*wire_scale}
C7 vkickb vss {0.15f*wire_scale}
C12 kick vss {0.15f*wire_scale}
C8 ibias_cp vss {0.15f*wire_scale}
C10 ibias_vi vss {0.15f*wire_scale}
C11 vref vss {0.15f*wire_scale}
.ends
