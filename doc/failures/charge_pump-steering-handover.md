# Charge pump steering hand-over at the top of the window

Without any mismatch, the mismatch bench at ss gives 2.3 ps of static phase error with vctrl at 0.15 V, 2.6 ps at 0.333 V and 10.6 ps at 0.515 V (code 100, schematic, the bench run with vth_sigma = 0). At the top of the window the pump delivers about 0.9 fC more down charge than up charge in a cycle at zero phase, and over 20 seeds the error there averages 8 to 11 ps, so the seeds that add an offset of the wrong sign pass 20 ps.

The cause is where each steering switch turns on and off. With vctrl at 0.515 V the sink switches sit with nsum near 0.35 V, so an NMOS switch conducts only once its gate is above about 0.6 V, close to the 0.665 V rail. The dummy NMOS switch therefore stops conducting early in its gate's fall and starts again late in its rise, while the output switch takes over only near the end of its own gate edge. For that gap the sinks pull nsum down, and vctrl refills it when the output switch opens, so the down pulse is stretched by a good part of the gate edge time. The PMOS switches see the same effect at the other end of the window, but at the top their threshold is near the middle of the gate swing and the stretch is small.

Wider sources (two fins a microampere) were tried on three seeds and cut the top-of-window error only from 8.7 to 6.9 ps. The fix still open is to shorten the steering gate edges of the dummy switches, or to hand over at a gate level that follows nsum and psum, so that the stretch stays under a few picoseconds over the whole window.

With this pump the mismatch bench (signoff sim, schematic, code 100, 20 seeds, three control voltages) gives spe_max_ps of 22.1 at tt and 28.6 at ss. The worst seeds all sit at the top of the window, where the errors average 8.2 ps at tt and 10.8 ps at ss, against 1 to 3 ps lower in the window.

## Later finding

The cause given above was wrong for most of the error. The bench's uic start left the dummy node 10 to 15 mV off balance, and the balance amplifier's offset sets the rest. With a clean start the hand-over gives 2.1 ps at ss and the top of the window. See charge_pump-static-phase-error-mismatch.md, which also holds the figures of the present pump.
