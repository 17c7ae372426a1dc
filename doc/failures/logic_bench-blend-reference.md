# Logic bench stalled after the drift case

With the pump scale added, `build/bin/logic_bench nstep` stopped advancing right after the N step's code checks, at 100 % CPU. The bench had been passing with the same start-up (493632 reference cycles at N = 12). A build with -O1 ran through, and an -O2 build with -g showed the loop model's time stuck at 2.04868 ms while the ring phase advanced by N at every pass, with a ring frequency of 3.4e30 Hz.

The drift case blended the model toward a warmer copy of the parameters that was a local of the drift function. The model keeps a reference to the corner it blends toward, so after the function returned the N-step case ran on freed stack, and whatever the new code left there became the ring's tuning. The warmer corner is now a member of the bench's loop and lives as long as the model.

The loop model now stops with an error when the ring frequency leaves 0 to 1 THz, so that a corrupt tuning fails the run instead of stalling it (model test `Event.ARingFrequencyPast1THzStopsTheRunInsteadOfStallingIt`).
