# Sample delay steps not linear in the code

The first line at tt had binary-weighted switches and capacitors on two nodes driven by four-fin inverters. Code 1 added 0.5 ps and code 16 added 18 ps, because the switch resistance hid most of a small capacitor from a fast edge while a large load slowed the edge enough to be seen in full. A second try with one-fin drivers and four fins of switch per unit went the other way (10 ps for code 1, 1.7 ps from code 15 to 16), partly because the 0.15 fF wire load on each capacitor node does not scale with the bit. The line now uses identical unit cells (2^k cells for bit k, each with its own switch, hold device, capacitor and wire load), two-fin drivers and a fixed 4 fF load on each switched node, which keeps the edge slow at every code. The steps at tt are now 4.1 to 4.5 ps.

The NMOS switches also only charged their cells to vdd minus a threshold, which shrank the step at ff (cold, high threshold) more than at ss. PMOS switches see each cell in full from vdd down on the falling edge of the loaded node, and the ff to ss step ratio improved from 2.8 to 2.0.
