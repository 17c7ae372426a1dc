# V-to-I tables: DC sweeps and a staircase transient did not converge

The V-to-I tables were first taken from `dc` sweeps of code words, each bit driven by a behavioural source that decodes the word. Every sweep point fell back to gmin stepping, and the band sweep stopped at band 8 at tt with "Timestep too small ... trouble with node xbias.vbp" after gmin and source stepping had failed. Source stepping scales the word sources too, so the decoded bits flip while it ramps, and the bias block's start-up loop has two states.

The fixes that stayed:

- The ring's three phases are tied together in the DC and AC decks, so each stage sits at its own trip point. That is the ring's balanced state without the three-stage loop. At tt, band 0, offset 0 the ring current is 0.8638 mA both ways on the first V-to-I.
- The bias block is solved once, loaded by the V-to-I and the pump input (deck `bias_op`). The other decks are fed by a current source of the current that it gives there, with the bias block's own vref divider and capacitor. The bias block also stalled the 10 MHz ripple run at tt at its vbp node (1.3e-23 s steps at 0.38 ns, and at 7.9 ns with half the step).
- Code bits are plain sources set by `alter`, never decoded from a swept word.

With the 16-band V-to-I, a transient staircase of codes (one code every 40 ns, the ring tied, fast_settle high) stalled at 40.5 ns, where the gain code first changes, and at 200 ns, where band 3 becomes band 4, with 1 ns, 0.5 ns and 0.25 ns largest steps. Before the V-to-I's floating decode nodes were mended, the operating point at band 8 gave NaN in its hold amplifiers. The deck `vi_dc` therefore takes one operating point a code from scratch (84 codes, about 1.3 s each at tt). Transient decks are run again with half the largest step, up to twice, when they stall.

Note that `echo` prints six significant digits, so an offset step (about 0.37 uA at tt) is resolved to about 3 %.
