# Reference path left out of the jitter estimate

The estimate had a term for white timing noise at the PFD, but no run characterised it, so the term was zero and the reference buffer, the PFD and the dividers' fb path were missing from the jitter row. The event-driven model drew the same noise on each reference edge, but added it to the period, so the edges walked away from their grid as a random walk, a frequency noise of the reference rather than a timing noise.

## Fix

The characterisation now measures the path's timing noise from `.noise` at its edges. A transient of the reference buffer and the PFD (`benches/characterise/pfd_edges.sp`, with the fb edge 0.8 ns behind the reference so that each input's path switches alone) and the feedback deck (`feedback.sp`, p0 to fb) give every node that crosses mid-supply between the path's input edge and its output edge, with its slope. `edge_noise.sp` holds every node at its value at each crossing and takes the current into the crossing node and its noise. The noise charge that gathers while the edge runs from its rail to mid-supply moves the crossing by the charge over that current. At tt one edge's rms is 83 fs for the reference buffer (3 nodes), 392 fs for the PFD (13 nodes) and 889 fs for the fb path (11 nodes), about 0.35 ps of integrated jitter at the worst code (model bench run model-tt, model estimate from the schematic). The counter's slow internal nodes set most of the fb path's share.

A node that switches inside a window but lies off the path, such as the PFD's keeper inverters and the first stages of its reset path, is counted as well, which can only raise the figure. The model's reference edges now keep to a grid of reference periods, each one off it by the white timing noise and its flicker.
