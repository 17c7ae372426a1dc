# Offset DNL under mismatch read from wrong operating points

## What was seen

The V-to-I bench at tt gave a worst offset DNL of 62.6 LSB, a smallest step of -32 LSB, a largest step of 20.5 % of the ring frequency at the low band and a superposition error of 59 % over its 20 mismatch seeds, and seed 13 lost its DC sweep, so the bench failed. The offset legs are exact resistor ratios under half of vdd, so the DAC should be monotonic whatever the device draws.

## Cause

Two faults of the bench, and one of the circuit.

- The bench assembled the transfer from code 0 and each bit alone by superposition. The offset pass device and its copy run from about 0.1 uA at code 0 to 15 uA at code 255, from weak into moderate inversion, so with a threshold offset between them the copy ratio moves with the current. The real transfer is a smooth, rising function of the exact leg current, but the sum of bit weights is not. DC sweeps of all 256 codes in seeds 1 and 14 (build/vi3/seeds/full, schematic) rise at every code, with a worst DNL of 0.54 LSB and smallest steps of 0.46 LSB, where the assembled transfer of the same seeds read 36 and 62 LSB.
- At ngspice's default reltol of 1e-3 the DC points stopped short of their solutions. In the sensitivity runs below, a 15 mV draw on a band switch that was off moved the band-8 probe current at code 255 by 11 % of the offset's full scale, and the 250 kOhm filter node was left 3 to 5 mV away from its own gate node, which carries no DC current. Tighter tolerances mend some points and lose others: at 1e-4 a cold operating point still landed on a wrong value in one sensitivity run, and in the bench seed 5 kept a point 6 uA off in one direction and seed 13 failed its sweep, at 2e-5 two seeds lost their sweeps and seed 10 kept a point 20 uA low, and at 1e-5 seed 4 failed.
- Seeds 11, 13 and 14 left the low band chain with 0.1 to 2 uA at code 0, so one step there was a large share of the current. That part is the ring current spread, which the note on ring current spread under device mismatch covers.

## Fix

The bench now simulates every code it judges. It sweeps 17 codes (both ends and both sides of every carry), so the steps at the carries, where a binary DAC fails, and the largest step at the top are simulated, and the superposition figure is gone. It runs the sweep up and then down again at reltol 1e-4, as two runs, and keeps a chain's sweep where the two agree within a quarter of an LSB. Where they part, or one of them fails, a third sweep at reltol 2e-5 runs, and each point takes the value on which two of the three agree. A seed where no two agree, or where fewer than two sweeps ran, is counted and fails the bench. Without mismatch at tt the two directions part by up to 0.17 LSB, so the DNL figures carry that much uncertainty, while the wrong points seen so far were off by tens of LSB.

The sweep measurement and the agreement of the sweeps have tests with known answers in tests/test_converter_measure.cpp.

## What is open

At ff (0.735 V, -40 C) seed 18's downward sweep and its third sweep both stopped ("timestep too small" at index 5 and 9), so only one sweep ran and the bench fails at ff. Its upward sweep converged. On the final netlist, with the offset legs' switches RVT, the same happens at tt to seed 12: its single sweep and its third sweep stopped, so the bench fails at tt as well (run build/int/vi_tt). A fourth path for such a seed (fresh operating points at the failed indices, or another node shunt as the transient runs use) is the next step.

## Runs

Sensitivity runs of one band-8 chain to a 15 mV draw on each device, one at a time, at reltol 1e-3 and 1e-4 (build/vi3/sens, schematic, tt). The 20 stored seeds at reltol 1e-4 and 1e-5 (build/vi3/seeds). Seed 10 by fresh operating points, and the 20 seeds of the present converter swept both ways at reltol 1e-4 (build/vi3/s6), where every point of every seed agreed.
