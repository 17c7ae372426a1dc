# Ring noise analysis stopped when its input source had no AC value

The `.noise` run of the frozen ring stopped at tt with "Too many iterations without convergence", although the `op` just before it had converged at the same point. Its input source, Vdd, had no AC value ("Noise input source vdd has no AC value"). Given `AC 0`, the same deck runs in about 1 s. Both noise decks now give their input source an AC value of 0, which leaves the output noise unchanged because the output is taken at the sense source.

After two operating points the spectrum plot is no longer `noise1`, so the decks select it with `setplot previous` right after the analysis.
