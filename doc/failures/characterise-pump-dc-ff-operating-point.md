# Pump DC deck loses an operating point at ff

The model bench stopped at ff in the pump deck (`pump_dc`) with "Transient op failed, timestep too small" and "trouble with node ibias_cp". The failing point was the idle operating point at code 8 and vctrl 0.15 V, taken straight after the sink-alone point at code 4 and 0.585 V. Every node voltage was NaN when ngspice gave up.

The circuit is not at fault. The same point converges in one second when it is solved alone, and also from a `.nodeset` that puts dummy and psum at vdd as the sink-alone point leaves them. It fails only from the full solution of the previous point. After one input swings rail to rail, the plain Newton solve that ngspice tries first takes a step that the BSIM-CMG models return as NaN, and dynamic gmin, true gmin and source stepping then all start from that NaN. Holding dummy at its idle value through the one-sided points, as its 1 pF does in the loop, was tried as a mend and made it worse (four points failed at ff).

The deck now sets `option noopiter`, so every operating point starts with gmin stepping. At ff all 102 operating points converge and the run takes 44 s in place of 83 s. The rows at tt and ss agree with the earlier runs to four digits, and at ff they agree with the earlier run everywhere except the point that had failed (runs under the integrator's model headers with the current circuits, build/pump/pumpdc-tt, -ss, -ff).

The mend holds for this pump only. A pump with a 16-device balance amplifier, or with the bias diode split into nine devices, lost four of the 102 points at ff even with `option noopiter`, and also when every point was solved from scratch after `reset`. Holding dummy through the one-sided points failed more often. The one-sided DC points, where one side has nowhere to go, are where these models fail.

## After the bias block's new start-up

With the bias block's start-up of the V-to-I part's changes, the pump deck at ff failed again under `option noopiter` (model bench run model-ff, "trouble with node ibias_cp"). By hand, the same deck with every node shunted by 10 GOhm instead of 1 TOhm gave all 36 rows without an error, and 1 GOhm gave errors. The deck now carries `rshunt=1e10`. The shunt adds at most 60 pA to the leakage rows (0.585 V over 10 GOhm), against the 4 nA budget.
