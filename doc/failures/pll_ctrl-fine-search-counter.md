# pll_ctrl fine search counter

The first start-up at N = 16 in the logic bench never reached lock in 4,000,000 reference cycles. The trace (`LOGIC_BENCH_TRACE=1 build/bin/logic_bench n16`) showed the fine stage reading the same code (icp16 70, gain 146) again and again. The fine stage counted its sixteen codes in the same register that the lock wait and the offset re-centring use to count their own steps, so every code it tried reset its own position. The fine stage now has its own counter (`fine_index`). With the fix the start-up locks after 1,373,889 reference cycles with the bench window of 1024 cycles.
