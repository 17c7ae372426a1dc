* Edge nodes held where each crosses mid-supply, for the current noise into each

* Corner, cells, the transient's circuit with every node held, and one control
* section for each crossing, written by the bench command
.include settings.inc

* Input of the noise analyses, which no output depends on
Vnoise_in noise_in 0 DC 0 AC 1
Rnoise_in noise_in 0 1k noisy=0
.end
