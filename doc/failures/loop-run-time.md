# Whole-loop transient over its time budget

The first closed-loop deck held about 930 devices, and 400 ns at a 5 ps largest step ran at 8 to 16 ns of simulated time a minute at tt, so one corner would have taken 25 to 50 minutes, over the 30 minutes that a corner may take. Most of the time is device evaluation (90 % of the analysis time is matrix load, about 6 us per device and iteration). The pump, the sample delay and the phase sampler were rebuilt leaner (232 to 87, 153 to 32 and 66 to 51 devices), which brought the deck to about 700 devices, still short of the budget once the tighter tolerances below were added. The loop bench therefore uses the two runs that the specification allows: a 400 ns settling run with the oscillator and dividers behavioural and fitted at the corner, and ten reference cycles of the whole transistor deck started in lock.
