# Flow bench over its time budget

The flow bench took 33 minutes and 85 CPU minutes on four cores (run flow-sync), and 59 minutes on two (run flow-1), against the plan's 15 minutes. Its planted fault reran the whole flow, about 70 CPU minutes more.

## Where the time goes

The flow as it stood was run again on two cores (run ff-base) and stopped during the detailed router's second pass, once the stages ahead of it had been timed. The stages up to global routing took 15.3 CPU minutes. Of these, synthesis took 4.6, nearly all in Yosys's generic ABC pass ahead of the flow's own mapping, and global routing 5.7, most of it in pin access. The detailed router then ran pin access again (3.7 CPU minutes), and its first pass took 16.1 CPU minutes and left 4,689 violations. The earlier run flow-1 spent 38 of its 59 minutes in the router.

## Attempt 1

Synthesis now skips the generic ABC pass (`SYNTH_ARGS = -noabc`) and maps with the area script (`ABC_AREA = 1`). The floorplan is larger and the placement is spread evenly (`CORE_UTILIZATION` 35 in place of 40, `PLACE_DENSITY` 0.45 in place of 0.60). `HOLD_SLACK_MARGIN` went from 20 to 30 ps for the thin hold slack at the fast corner, and `SKIP_REPORT_METRICS = 1` drops the reports after each stage, which nothing reads. These were set together in one run because of the time left.

The bench then took 30.7 minutes and 56.6 CPU minutes on two cores (run ff-e1), with 0 violations and every slack positive. Synthesis fell from 4.6 to 0.5 CPU minutes, although the netlist grew from 18,830 to 21,123 cells, and the stages up to global routing fell to 8.2 CPU minutes. The router took 46.6 CPU minutes in all. Its first two passes cost 16.3 and 17.2 CPU minutes and left 4,199 and 394 violations, and the third and fourth took 6.6 and 2.1. The worst setup slack at the slow corner fell from 0.123 to 0.019 ns, on the path from loss_of_ref (fb_clk) to the output reg_rdata[2].

The planted fault `flow_router_one_pass` in a patched clone of these settings stopped the router after its first two passes and printed 394 violations, with every slack positive, in 50.2 CPU minutes and 28 minutes on two cores (run ff-fault), against about 70 CPU minutes before. Because the later passes are now short, the fault saves only 6 CPU minutes on the clean run.

That fault then ran in the fault check after every bench, on its own, and in a clean-clone CI its router was still in its passes 36 minutes into the check (27 minutes in the route step), past the CI's 7200 s. It was replaced by `flow_floorplan_too_small`, a floorplan sized for 90 % utilization with the placement density raised to match. The global placer counts the cells at 101.8 % of the room in the core and stops, so the flow bench prints no figure, 74 s into its run (folder fq-faults, a fault check of the four planted faults on a patched copy, stopped before its clean reference run). The fault check, however, counts a fault as caught only when a row goes from pass to fail, not when it gets no value, so the clean-clone CI at 6e2ab7c failed that fault. The fault is now caught by `flow/place_check.sh`, which runs the flow to the end of placement and fails when the flow stops before it. A fault that the route rows catch by a figure needs the detailed router, about 50 CPU minutes on one thread after every bench. Two faults that would have stopped in the global router were tried first and both routed: `MAX_ROUTING_LAYER = M4` with the clock on M3 and M4 passed global routing and reached the detailed router (run fq-m4c3, stopped there), and so did 80 % utilization at a density of 0.88 (run fq-u80, stopped there). `MAX_ROUTING_LAYER = M3` alone, or M4 alone, stops the floorplan at once, because the clock's lowest layer is M4 (runs fq-m3 and fq-m4).

## What is open

The router's first two passes cost about the same on the denser and the sparser placement, so the spread placement saves only the later passes. Those two passes alone take about 33 CPU minutes, so the goal of 40 CPU minutes for the whole bench is not met. Fewer routing layers do not help. With `MAX_ROUTING_LAYER = M5` on the settings of attempt 1 (M6 and M7 carry under 0.4 % of the wire in run ff-e1), the router's first pass took 16.8 CPU minutes and left 4,282 violations (run ff-e2, stopped in the second pass). Fewer cells (the generic ABC pass with the speed script gave 18,830 against 21,123, for 4 CPU minutes of synthesis) and the speed script with the spread placement were not tried.
