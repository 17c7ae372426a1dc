# pll_ctrl constraints

source /opt/signoff/sdc.tcl

# Clocks, in ps
create_clock -name clk_ref -period 4000 [get_ports clk_ref]

# The ring reaches 5.957 GHz at ff (ring bench), which N = 8 divides to 745 MHz.
# A period of 1250 ps (800 MHz) leaves 7 % above that for extraction and supply.
create_clock -name fb_clk -period 1250 [get_ports fb_clk]

set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

# Drive and load
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 2 [all_outputs]

# Reference-domain ports
set reference_inputs [get_ports {state[*] slip_ref vc_high reg_addr[*] reg_wdata[*] reg_we}]
set reference_budget [at_mean_arrival clk_ref]

# The comparator, the phase sampler's retiming flops and the unlock detector launch state, slip_ref and
# vc_high on clk_ref. The slowest comparator decision (754 ps at ss, -40 C) sets the budget of 1000 ps.
set_input_delay {*}$reference_budget -max 1000 $reference_inputs
set_input_delay {*}$reference_budget -min 0 $reference_inputs
set_output_delay {*}$reference_budget -max 800 [all_outputs]
set_output_delay {*}$reference_budget -min 0 [all_outputs]

# The unlock detector's fb-side flop launches slip_fb on fb_clk
set feedback_budget [at_mean_arrival fb_clk]
set_input_delay {*}$feedback_budget -max 300 [get_ports slip_fb]
set_input_delay {*}$feedback_budget -min 0 [get_ports slip_fb]

# Reset is asynchronous to both clocks and has no synchroniser of its own. Bound its release
# to one fb period, so that it reaches every register within one fb cycle, and leave out removal.
set_max_delay 1250 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# The crossings go through pll_sync pairs, and the handshake data (next_sel, next_codes, fb_count)
# is held from its toggle until at least two destination edges after the first stage. Bound each
# crossing to one fb period, so that the data settle before the toggle is seen, and leave out hold.
# slip_fb reaches the reference domain through a pll_sync pair of its own.
set_max_delay -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks fb_clk] 1250
set_max_delay -ignore_clock_latency -from [get_clocks fb_clk] -to [get_clocks clk_ref] 1250
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks fb_clk]
set_false_path -hold -from [get_clocks fb_clk] -to [get_clocks clk_ref]
