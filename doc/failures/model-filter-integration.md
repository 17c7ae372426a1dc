# Model filter integration

The first event-driven model advanced the ring phase by the trapezoid rule over steps of up to 0.5 ns, with vctrl taken at the ends of each step. The phase-step test (a 50 ps step on a loop close to the continuous type-II loop, C3 at C/1000) read 24.3 ps at 20 ns where the closed form gives 40.9 ps. With a small C3 the pump pulse charges vctrl for tens of picoseconds and the spike relaxes through R in about 0.1 ns, so the end points of a 0.5 ns step miss most of its area and the proportional path came out wrong.

The filter is now integrated in closed form over each step, and the ring is advanced with the exact mean of vctrl over the step, passed through the V-to-I pole. The same test now agrees with the closed form within 4 ps at 20, 60, 120, 250 and 400 ns (model test `Event.A50PsPhaseStepDecaysAsTheClosedFormTypeIIResponse`).
