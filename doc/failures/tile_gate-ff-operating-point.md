# Tile gate deck without an operating point at ff

The first run of the tile gate's block deck found no operating point at ff. Dynamic and true gmin stepping and source stepping all failed, with the trouble reported at the bench's clock inverter. Each of the gate's flops and its latch holds a node through a clocked keeper, and at ff and -40 C these loops gave the solver no single start. A 10 GOhm shunt from every node to ground (`.option rshunt=1e10`, as on the oscillator and ripple decks) was added to the deck, not to the block, and the deck now runs at every corner and crossing.
