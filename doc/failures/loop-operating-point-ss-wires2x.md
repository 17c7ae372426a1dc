# Loop operating point at ss with doubled wires

In the sign-off on a clean clone at e307f02 the loop bench at ss with wire_scale 2 stopped in its operating-point run (band 13, offset 245): gmin and source stepping failed, then the transient operating point ("singular matrix: check node offset4"). The bench exits 1 on it, so the row had no figure.

## Cause

The loop_analog deck's operating point sits on a 10 GOhm shunt, as the transient decks do, but only the transients retried at other shunts. Run by hand from the same folder, the deck converged at 100 GOhm and at 30 GOhm.

While this was traced, a second fault was found in the bench command: the band walk, the offset's centre and its gain run now go side by side, and the cache of oscillator runs that they share was read and written without a lock. Whether the race moved the preset in that run is not known.

## Fix

`run_operating_point` retries a failed operating point at 100 GOhm and 30 GOhm, each in a folder of its own, as `run_transient` does. The oscillator cache is read and written under a mutex.
