* Sample delay line

.subckt sample_delay vdd vss in dly0 dly1 dly2 dly3 dly4 out
* Unit cell and fixed loads, set for about 4.4 ps a step at tt
.param cunit=0.22f cbase=4f

* Buffer the reference
* Small input stage to keep the load on the reference driver low
Nmp0 a in vdd vdd pmos_lvt l=20n nfin=2
Nmn0 a in vss vss nmos_lvt l=20n nfin=2
* Fanout of two toward the line drivers
Nmp1 b a vdd vdd pmos_lvt l=20n nfin=4
Nmn1 b a vss vss nmos_lvt l=20n nfin=4

* First loaded stage
* Weak driver so one unit cell gives about 2 ps
Nmp2 c b vdd vdd pmos_lvt l=20n nfin=2
Nmn2 c b vss vss nmos_lvt l=20n nfin=2
* Fixed load slows the edge so the switched cells are seen in full at every code
Cbc c vss {cbase*cap_scale}
* Unit cell switches, two fins so a cell charges well within the node edge
* Bit k has 2^k identical cells so the steps add linearly. The switches are PMOS because the loaded node falls on the timed edge and a PMOS passes the cell charge from vdd down.
Nmsc0_0 c dlyb0 c0_0 vdd pmos_lvt l=20n nfin=2
Nmsc1_0 c dlyb1 c1_0 vdd pmos_lvt l=20n nfin=2
Nmsc1_1 c dlyb1 c1_1 vdd pmos_lvt l=20n nfin=2
Nmsc2_0 c dlyb2 c2_0 vdd pmos_lvt l=20n nfin=2
Nmsc2_1 c dlyb2 c2_1 vdd pmos_lvt l=20n nfin=2
Nmsc2_2 c dlyb2 c2_2 vdd pmos_lvt l=20n nfin=2
Nmsc2_3 c dlyb2 c2_3 vdd pmos_lvt l=20n nfin=2
Nmsc3_0 c dlyb3 c3_0 vdd pmos_lvt l=20n nfin=2
Nmsc3_1 c dlyb3 c3_1 vdd pmos_lvt l=20n nfin=2
Nmsc3_2 c dlyb3 c3_2 vdd pmos_lvt l=20n nfin=2
Nmsc3_3 c dlyb3 c3_3 vdd pmos_lvt l=20n nfin=2
Nmsc3_4 c dlyb3 c3_4 vdd pmos_lvt l=20n nfin=2
Nmsc3_5 c dlyb3 c3_5 vdd pmos_lvt l=20n nfin=2
Nmsc3_6 c dlyb3 c3_6 vdd pmos_lvt l=20n nfin=2
Nmsc3_7 c dlyb3 c3_7 vdd pmos_lvt l=20n nfin=2
Nmsc4_0 c dlyb4 c4_0 vdd pmos_lvt l=20n nfin=2
Nmsc4_1 c dlyb4 c4_1 vdd pmos_lvt l=20n nfin=2
Nmsc4_2 c dlyb4 c4_2 vdd pmos_lvt l=20n nfin=2
Nmsc4_3 c dlyb4 c4_3 vdd pmos_lvt l=20n nfin=2
Nmsc4_4 c dlyb4 c4_4 vdd pmos_lvt l=20n nfin=2
Nmsc4_5 c dlyb4 c4_5 vdd pmos_lvt l=20n nfin=2
Nmsc4_6 c dlyb4 c4_6 vdd pmos_lvt l=20n nfin=2
Nmsc4_7 c dlyb4 c4_7 vdd pmos_lvt l=20n nfin=2
Nmsc4_8 c dlyb4 c4_8 vdd pmos_lvt l=20n nfin=2
Nmsc4_9 c dlyb4 c4_9 vdd pmos_lvt l=20n nfin=2
Nmsc4_10 c dlyb4 c4_10 vdd pmos_lvt l=20n nfin=2
Nmsc4_11 c dlyb4 c4_11 vdd pmos_lvt l=20n nfin=2
Nmsc4_12 c dlyb4 c4_12 vdd pmos_lvt l=20n nfin=2
Nmsc4_13 c dlyb4 c4_13 vdd pmos_lvt l=20n nfin=2
Nmsc4_14 c dlyb4 c4_14 vdd pmos_lvt l=20n nfin=2
Nmsc4_15 c dlyb4 c4_15 vdd pmos_lvt l=20n nfin=2
* Hold idle cells at ground, minimum size because they only fix the DC level
Nmhc0_0 c0_0 dlyb0 vss vss nmos_lvt l=20n nfin=1
Nmhc1_0 c1_0 dlyb1 vss vss nmos_lvt l=20n nfin=1
Nmhc1_1 c1_1 dlyb1 vss vss nmos_lvt l=20n nfin=1
Nmhc2_0 c2_0 dlyb2 vss vss nmos_lvt l=20n nfin=1
Nmhc2_1 c2_1 dlyb2 vss vss nmos_lvt l=20n nfin=1
Nmhc2_2 c2_2 dlyb2 vss vss nmos_lvt l=20n nfin=1
Nmhc2_3 c2_3 dlyb2 vss vss nmos_lvt l=20n nfin=1
Nmhc3_0 c3_0 dlyb3 vss vss nmos_lvt l=20n nfin=1
Nmhc3_1 c3_1 dlyb3 vss vss nmos_lvt l=20n nfin=1
Nmhc3_2 c3_2 dlyb3 vss vss nmos_lvt l=20n nfin=1
Nmhc3_3 c3_3 dlyb3 vss vss nmos_lvt l=20n nfin=1
Nmhc3_4 c3_4 dlyb3 vss vss nmos_lvt l=20n nfin=1
Nmhc3_5 c3_5 dlyb3 vss vss nmos_lvt l=20n nfin=1
Nmhc3_6 c3_6 dlyb3 vss vss nmos_lvt l=20n nfin=1
Nmhc3_7 c3_7 dlyb3 vss vss nmos_lvt l=20n nfin=1
Nmhc4_0 c4_0 dlyb4 vss vss nmos_lvt l=20n nfin=1
Nmhc4_1 c4_1 dlyb4 vss vss nmos_lvt l=20n nfin=1
Nmhc4_2 c4_2 dlyb4 vss vss nmos_lvt l=20n nfin=1
Nmhc4_3 c4_3 dlyb4 vss vss nmos_lvt l=20n nfin=1
Nmhc4_4 c4_4 dlyb4 vss vss nmos_lvt l=20n nfin=1
Nmhc4_5 c4_5 dlyb4 vss vss nmos_lvt l=20n nfin=1
Nmhc4_6 c4_6 dlyb4 vss vss nmos_lvt l=20n nfin=1
Nmhc4_7 c4_7 dlyb4 vss vss nmos_lvt l=20n nfin=1
Nmhc4_8 c4_8 dlyb4 vss vss nmos_lvt l=20n nfin=1
Nmhc4_9 c4_9 dlyb4 vss vss nmos_lvt l=20n nfin=1
Nmhc4_10 c4_10 dlyb4 vss vss nmos_lvt l=20n nfin=1
Nmhc4_11 c4_11 dlyb4 vss vss nmos_lvt l=20n nfin=1
Nmhc4_12 c4_12 dlyb4 vss vss nmos_lvt l=20n nfin=1
Nmhc4_13 c4_13 dlyb4 vss vss nmos_lvt l=20n nfin=1
Nmhc4_14 c4_14 dlyb4 vss vss nmos_lvt l=20n nfin=1
Nmhc4_15 c4_15 dlyb4 vss vss nmos_lvt l=20n nfin=1
* Unit cell loads, value sets the step
Cc0_0 c0_0 vss {cunit*cap_scale}
Cc1_0 c1_0 vss {cunit*cap_scale}
Cc1_1 c1_1 vss {cunit*cap_scale}
Cc2_0 c2_0 vss {cunit*cap_scale}
Cc2_1 c2_1 vss {cunit*cap_scale}
Cc2_2 c2_2 vss {cunit*cap_scale}
Cc2_3 c2_3 vss {cunit*cap_scale}
Cc3_0 c3_0 vss {cunit*cap_scale}
Cc3_1 c3_1 vss {cunit*cap_scale}
Cc3_2 c3_2 vss {cunit*cap_scale}
Cc3_3 c3_3 vss {cunit*cap_scale}
Cc3_4 c3_4 vss {cunit*cap_scale}
Cc3_5 c3_5 vss {cunit*cap_scale}
Cc3_6 c3_6 vss {cunit*cap_scale}
Cc3_7 c3_7 vss {cunit*cap_scale}
Cc4_0 c4_0 vss {cunit*cap_scale}
Cc4_1 c4_1 vss {cunit*cap_scale}
Cc4_2 c4_2 vss {cunit*cap_scale}
Cc4_3 c4_3 vss {cunit*cap_scale}
Cc4_4 c4_4 vss {cunit*cap_scale}
Cc4_5 c4_5 vss {cunit*cap_scale}
Cc4_6 c4_6 vss {cunit*cap_scale}
Cc4_7 c4_7 vss {cunit*cap_scale}
Cc4_8 c4_8 vss {cunit*cap_scale}
Cc4_9 c4_9 vss {cunit*cap_scale}
Cc4_10 c4_10 vss {cunit*cap_scale}
Cc4_11 c4_11 vss {cunit*cap_scale}
Cc4_12 c4_12 vss {cunit*cap_scale}
Cc4_13 c4_13 vss {cunit*cap_scale}
Cc4_14 c4_14 vss {cunit*cap_scale}
Cc4_15 c4_15 vss {cunit*cap_scale}

* Restore the edge between the loaded nodes
* Two fins to keep the load on the first loaded node light
Nmp3 d c vdd vdd pmos_lvt l=20n nfin=2
Nmn3 d c vss vss nmos_lvt l=20n nfin=2

* Second loaded stage, same as the first
Nmp4 e d vdd vdd pmos_lvt l=20n nfin=2
Nmn4 e d vss vss nmos_lvt l=20n nfin=2
* Fixed load, same as the first stage
Cbe e vss {cbase*cap_scale}
* Unit cell switches, two fins so a cell charges well within the node edge
* Bit k has 2^k identical cells so the steps add linearly. The switches are PMOS because the loaded node falls on the timed edge and a PMOS passes the cell charge from vdd down.
Nmse0_0 e dlyb0 e0_0 vdd pmos_lvt l=20n nfin=2
Nmse1_0 e dlyb1 e1_0 vdd pmos_lvt l=20n nfin=2
Nmse1_1 e dlyb1 e1_1 vdd pmos_lvt l=20n nfin=2
Nmse2_0 e dlyb2 e2_0 vdd pmos_lvt l=20n nfin=2
Nmse2_1 e dlyb2 e2_1 vdd pmos_lvt l=20n nfin=2
Nmse2_2 e dlyb2 e2_2 vdd pmos_lvt l=20n nfin=2
Nmse2_3 e dlyb2 e2_3 vdd pmos_lvt l=20n nfin=2
Nmse3_0 e dlyb3 e3_0 vdd pmos_lvt l=20n nfin=2
Nmse3_1 e dlyb3 e3_1 vdd pmos_lvt l=20n nfin=2
Nmse3_2 e dlyb3 e3_2 vdd pmos_lvt l=20n nfin=2
Nmse3_3 e dlyb3 e3_3 vdd pmos_lvt l=20n nfin=2
Nmse3_4 e dlyb3 e3_4 vdd pmos_lvt l=20n nfin=2
Nmse3_5 e dlyb3 e3_5 vdd pmos_lvt l=20n nfin=2
Nmse3_6 e dlyb3 e3_6 vdd pmos_lvt l=20n nfin=2
Nmse3_7 e dlyb3 e3_7 vdd pmos_lvt l=20n nfin=2
Nmse4_0 e dlyb4 e4_0 vdd pmos_lvt l=20n nfin=2
Nmse4_1 e dlyb4 e4_1 vdd pmos_lvt l=20n nfin=2
Nmse4_2 e dlyb4 e4_2 vdd pmos_lvt l=20n nfin=2
Nmse4_3 e dlyb4 e4_3 vdd pmos_lvt l=20n nfin=2
Nmse4_4 e dlyb4 e4_4 vdd pmos_lvt l=20n nfin=2
Nmse4_5 e dlyb4 e4_5 vdd pmos_lvt l=20n nfin=2
Nmse4_6 e dlyb4 e4_6 vdd pmos_lvt l=20n nfin=2
Nmse4_7 e dlyb4 e4_7 vdd pmos_lvt l=20n nfin=2
Nmse4_8 e dlyb4 e4_8 vdd pmos_lvt l=20n nfin=2
Nmse4_9 e dlyb4 e4_9 vdd pmos_lvt l=20n nfin=2
Nmse4_10 e dlyb4 e4_10 vdd pmos_lvt l=20n nfin=2
Nmse4_11 e dlyb4 e4_11 vdd pmos_lvt l=20n nfin=2
Nmse4_12 e dlyb4 e4_12 vdd pmos_lvt l=20n nfin=2
Nmse4_13 e dlyb4 e4_13 vdd pmos_lvt l=20n nfin=2
Nmse4_14 e dlyb4 e4_14 vdd pmos_lvt l=20n nfin=2
Nmse4_15 e dlyb4 e4_15 vdd pmos_lvt l=20n nfin=2
* Hold idle cells at ground, minimum size because they only fix the DC level
Nmhe0_0 e0_0 dlyb0 vss vss nmos_lvt l=20n nfin=1
Nmhe1_0 e1_0 dlyb1 vss vss nmos_lvt l=20n nfin=1
Nmhe1_1 e1_1 dlyb1 vss vss nmos_lvt l=20n nfin=1
Nmhe2_0 e2_0 dlyb2 vss vss nmos_lvt l=20n nfin=1
Nmhe2_1 e2_1 dlyb2 vss vss nmos_lvt l=20n nfin=1
Nmhe2_2 e2_2 dlyb2 vss vss nmos_lvt l=20n nfin=1
Nmhe2_3 e2_3 dlyb2 vss vss nmos_lvt l=20n nfin=1
Nmhe3_0 e3_0 dlyb3 vss vss nmos_lvt l=20n nfin=1
Nmhe3_1 e3_1 dlyb3 vss vss nmos_lvt l=20n nfin=1
Nmhe3_2 e3_2 dlyb3 vss vss nmos_lvt l=20n nfin=1
Nmhe3_3 e3_3 dlyb3 vss vss nmos_lvt l=20n nfin=1
Nmhe3_4 e3_4 dlyb3 vss vss nmos_lvt l=20n nfin=1
Nmhe3_5 e3_5 dlyb3 vss vss nmos_lvt l=20n nfin=1
Nmhe3_6 e3_6 dlyb3 vss vss nmos_lvt l=20n nfin=1
Nmhe3_7 e3_7 dlyb3 vss vss nmos_lvt l=20n nfin=1
Nmhe4_0 e4_0 dlyb4 vss vss nmos_lvt l=20n nfin=1
Nmhe4_1 e4_1 dlyb4 vss vss nmos_lvt l=20n nfin=1
Nmhe4_2 e4_2 dlyb4 vss vss nmos_lvt l=20n nfin=1
Nmhe4_3 e4_3 dlyb4 vss vss nmos_lvt l=20n nfin=1
Nmhe4_4 e4_4 dlyb4 vss vss nmos_lvt l=20n nfin=1
Nmhe4_5 e4_5 dlyb4 vss vss nmos_lvt l=20n nfin=1
Nmhe4_6 e4_6 dlyb4 vss vss nmos_lvt l=20n nfin=1
Nmhe4_7 e4_7 dlyb4 vss vss nmos_lvt l=20n nfin=1
Nmhe4_8 e4_8 dlyb4 vss vss nmos_lvt l=20n nfin=1
Nmhe4_9 e4_9 dlyb4 vss vss nmos_lvt l=20n nfin=1
Nmhe4_10 e4_10 dlyb4 vss vss nmos_lvt l=20n nfin=1
Nmhe4_11 e4_11 dlyb4 vss vss nmos_lvt l=20n nfin=1
Nmhe4_12 e4_12 dlyb4 vss vss nmos_lvt l=20n nfin=1
Nmhe4_13 e4_13 dlyb4 vss vss nmos_lvt l=20n nfin=1
Nmhe4_14 e4_14 dlyb4 vss vss nmos_lvt l=20n nfin=1
Nmhe4_15 e4_15 dlyb4 vss vss nmos_lvt l=20n nfin=1
* Unit cell loads, value sets the step
Ce0_0 e0_0 vss {cunit*cap_scale}
Ce1_0 e1_0 vss {cunit*cap_scale}
Ce1_1 e1_1 vss {cunit*cap_scale}
Ce2_0 e2_0 vss {cunit*cap_scale}
Ce2_1 e2_1 vss {cunit*cap_scale}
Ce2_2 e2_2 vss {cunit*cap_scale}
Ce2_3 e2_3 vss {cunit*cap_scale}
Ce3_0 e3_0 vss {cunit*cap_scale}
Ce3_1 e3_1 vss {cunit*cap_scale}
Ce3_2 e3_2 vss {cunit*cap_scale}
Ce3_3 e3_3 vss {cunit*cap_scale}
Ce3_4 e3_4 vss {cunit*cap_scale}
Ce3_5 e3_5 vss {cunit*cap_scale}
Ce3_6 e3_6 vss {cunit*cap_scale}
Ce3_7 e3_7 vss {cunit*cap_scale}
Ce4_0 e4_0 vss {cunit*cap_scale}
Ce4_1 e4_1 vss {cunit*cap_scale}
Ce4_2 e4_2 vss {cunit*cap_scale}
Ce4_3 e4_3 vss {cunit*cap_scale}
Ce4_4 e4_4 vss {cunit*cap_scale}
Ce4_5 e4_5 vss {cunit*cap_scale}
Ce4_6 e4_6 vss {cunit*cap_scale}
Ce4_7 e4_7 vss {cunit*cap_scale}
Ce4_8 e4_8 vss {cunit*cap_scale}
Ce4_9 e4_9 vss {cunit*cap_scale}
Ce4_10 e4_10 vss {cunit*cap_scale}
Ce4_11 e4_11 vss {cunit*cap_scale}
Ce4_12 e4_12 vss {cunit*cap_scale}
Ce4_13 e4_13 vss {cunit*cap_scale}
Ce4_14 e4_14 vss {cunit*cap_scale}
Ce4_15 e4_15 vss {cunit*cap_scale}

* Output driver
* Drives the three sampler clock buffers and the routing to them
Nmp5 out e vdd vdd pmos_lvt l=20n nfin=4
Nmn5 out e vss vss nmos_lvt l=20n nfin=4

* Invert the code for the switches and hold devices, one fin a cell so that the gate line of every bit stays equally stiff against the kick from the loaded node
Nmpb0 dlyb0 dly0 vdd vdd pmos_lvt l=20n nfin=1
Nmnb0 dlyb0 dly0 vss vss nmos_lvt l=20n nfin=1
Nmpb1 dlyb1 dly1 vdd vdd pmos_lvt l=20n nfin=2
Nmnb1 dlyb1 dly1 vss vss nmos_lvt l=20n nfin=2
Nmpb2 dlyb2 dly2 vdd vdd pmos_lvt l=20n nfin=4
Nmnb2 dlyb2 dly2 vss vss nmos_lvt l=20n nfin=4
Nmpb3 dlyb3 dly3 vdd vdd pmos_lvt l=20n nfin=8
Nmnb3 dlyb3 dly3 vss vss nmos_lvt l=20n nfin=8
Nmpb4 dlyb4 dly4 vdd vdd pmos_lvt l=20n nfin=16
Nmnb4 dlyb4 dly4 vss vss nmos_lvt l=20n nfin=16

* Wire load
Cwa a vss {0.15f*wire_scale}
Cwb b vss {0.15f*wire_scale}
Cwc c vss {0.15f*wire_scale}
Cwd d vss {0.15f*wire_scale}
Cwe e vss {0.15f*wire_scale}
Cwout out vss {0.15f*wire_scale}
Cwdlyb0 dlyb0 vss {0.15f*wire_scale}
Cwdlyb1 dlyb1 vss {0.15f*wire_scale}
Cwdlyb2 dlyb2 vss {0.15f*wire_scale}
Cwdlyb3 dlyb3 vss {0.15f*wire_scale}
Cwdlyb4 dlyb4 vss {0.15f*wire_scale}
Cwc0_0 c0_0 vss {0.15f*wire_scale}
Cwc1_0 c1_0 vss {0.15f*wire_scale}
Cwc1_1 c1_1 vss {0.15f*wire_scale}
Cwc2_0 c2_0 vss {0.15f*wire_scale}
Cwc2_1 c2_1 vss {0.15f*wire_scale}
Cwc2_2 c2_2 vss {0.15f*wire_scale}
Cwc2_3 c2_3 vss {0.15f*wire_scale}
Cwc3_0 c3_0 vss {0.15f*wire_scale}
Cwc3_1 c3_1 vss {0.15f*wire_scale}
Cwc3_2 c3_2 vss {0.15f*wire_scale}
Cwc3_3 c3_3 vss {0.15f*wire_scale}
Cwc3_4 c3_4 vss {0.15f*wire_scale}
Cwc3_5 c3_5 vss {0.15f*wire_scale}
Cwc3_6 c3_6 vss {0.15f*wire_scale}
Cwc3_7 c3_7 vss {0.15f*wire_scale}
Cwc4_0 c4_0 vss {0.15f*wire_scale}
Cwc4_1 c4_1 vss {0.15f*wire_scale}
Cwc4_2 c4_2 vss {0.15f*wire_scale}
Cwc4_3 c4_3 vss {0.15f*wire_scale}
Cwc4_4 c4_4 vss {0.15f*wire_scale}
Cwc4_5 c4_5 vss {0.15f*wire_scale}
Cwc4_6 c4_6 vss {0.15f*wire_scale}
Cwc4_7 c4_7 vss {0.15f*wire_scale}
Cwc4_8 c4_8 vss {0.15f*wire_scale}
Cwc4_9 c4_9 vss {0.15f*wire_scale}
Cwc4_10 c4_10 vss {0.15f*wire_scale}
Cwc4_11 c4_11 vss {0.15f*wire_scale}
Cwc4_12 c4_12 vss {0.15f*wire_scale}
Cwc4_13 c4_13 vss {0.15f*wire_scale}
Cwc4_14 c4_14 vss {0.15f*wire_scale}
Cwc4_15 c4_15 vss {0.15f*wire_scale}
Cwe0_0 e0_0 vss {0.15f*wire_scale}
Cwe1_0 e1_0 vss {0.15f*wire_scale}
Cwe1_1 e1_1 vss {0.15f*wire_scale}
Cwe2_0 e2_0 vss {0.15f*wire_scale}
Cwe2_1 e2_1 vss {0.15f*wire_scale}
Cwe2_2 e2_2 vss {0.15f*wire_scale}
Cwe2_3 e2_3 vss {0.15f*wire_scale}
Cwe3_0 e3_0 vss {0.15f*wire_scale}
Cwe3_1 e3_1 vss {0.15f*wire_scale}
Cwe3_2 e3_2 vss {0.15f*wire_scale}
Cwe3_3 e3_3 vss {0.15f*wire_scale}
Cwe3_4 e3_4 vss {0.15f*wire_scale}
Cwe3_5 e3_5 vss {0.15f*wire_scale}
Cwe3_6 e3_6 vss {0.15f*wire_scale}
Cwe3_7 e3_7 vss {0.15f*wire_scale}
Cwe4_0 e4_0 vss {0.15f*wire_scale}
Cwe4_1 e4_1 vss {0.15f*wire_scale}
Cwe4_2 e4_2 vss {0.15f*wire_scale}
Cwe4_3 e4_3 vss {0.15f*wire_scale}
Cwe4_4 e4_4 vss {0.15f*wire_scale}
Cwe4_5 e4_5 vss {0.15f*wire_scale}
Cwe4_6 e4_6 vss {0.15f*wire_scale}
Cwe4_7 e4_7 vss {0.15f*wire_scale}
Cwe4_8 e4_8 vss {0.15f*wire_scale}
Cwe4_9 e4_9 vss {0.15f*wire_scale}
Cwe4_10 e4_10 vss {0.15f*wire_scale}
Cwe4_11 e4_11 vss {0.15f*wire_scale}
Cwe4_12 e4_12 vss {0.15f*wire_scale}
Cwe4_13 e4_13 vss {0.15f*wire_scale}
Cwe4_14 e4_14 vss {0.15f*wire_scale}
Cwe4_15 e4_15 vss {0.15f*wire_scale}
.ends
