# Accuracy runs for the bound table's guard band

The guard band must cover the spread of the characterisation between two runs that differ only in simulator accuracy. The model bench has no setting of its own for that, so the accuracy runs use a copy of `signoff/pll.toml` with `[spice] options = "reltol=..."`, which signoff writes into every deck's header.

Attempt 1. The model bench at tt with reltol 1e-4 (run pump/model-tt-reltol) did not finish within the bench's 45 minutes: the warming case's V-to-I sweeps at -40 C needed their node-shunt retries, and the run stopped in the characterisation with no parameter file.

Attempt 2. At ff with reltol 1e-4 and 120 minutes (run pump/model-ff-reltol), the pump's DC deck needed its second node shunt, and the V-to-I's DC sweep then reached no operating point at any shunt, so the bench exited without a parameter file. The same decks converge at the default reltol of 1e-3 (run pump/model-ff).

Attempt 3. The model bench at ss with reltol 3e-4 (run pump/model-ss-reltol3) against the plain ss run. It finished (1545 CPU seconds). Over the corner codes of the table's class-3 sets at every N, the two characterisations differ by at most 0.031 deg of phase margin and 0.19 % of fc, so twice that is well inside the least guard band of 0.5 deg and 2 %, which the table keeps.
