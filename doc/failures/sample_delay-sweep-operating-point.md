# Sample delay sweep stops on a fallback operating point

The first deck that swept every code ran one transient a code, so ngspice found a new operating point 32 times. At ff with the passives at 1.2 (0.735 V, -40 C), the operating point at code 7 needed source stepping after both gmin stepping methods failed ("singular matrix: check nodes d2 and vd2#branch"), and the deck runner rightly refuses a run that fell back that way. The figures it printed matched the neighbouring codes, so the line itself was not at fault.

The deck now steps the code once a reference period inside a single 134 ns transient and measures code k on reference edge k + 2, so there is one operating point, at code 0. At tt it gives the same range and steps as the run-per-code deck (139.87 ps, 4.23 to 4.66 ps) in about the same time.
