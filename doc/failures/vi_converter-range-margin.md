# Tuning range too narrow at the fast and slow corners

The sign-off ring bench gave a lowest band-0 frequency of 1.96 GHz at ff with doubled wire loads, 2 % inside the 2.0 GHz limit, and a highest band-7 frequency of 4.18 GHz at ss, 4 % above the 4.0 GHz limit. The foot of band 0 was set by the pair current alone, which grows with the bias current and the fast devices at ff. At ss the top of the range was short because the ring's frequency rises more slowly with current at high current, so the last band steps added little.

The band and offset DAC is now copied into the output diode at 4/3 (32 fins against the 24-fin DAC diode), which widens every band and offset step by the same ratio and keeps the overlap. A fixed sink of three bias fins on vbn takes about 3.75 uA from the sum at tt, which lowers the foot of band 0 by about an eighth and leaves the gain unchanged. The sign-off ring bench now gives 1.71 GHz at ff with doubled wire loads and 4.63 GHz at ss, with at least 20.9 % overlap at every corner it completes.
