// PLL controller

module pll_ctrl (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        fb_clk,
    input  logic [2:0]  state,
    input  logic        slip_ref,
    input  logic        slip_fb,
    input  logic        vc_high,
    output logic [7:0]  icp,
    output logic [7:0]  gain,
    output logic [7:0]  offset,
    output logic [3:0]  band,
    output logic [2:0]  sel,
    output logic        fast_settle,
    output logic [1:0]  zeta,
    output logic [4:0]  dly,
    output logic        pump_en,
    output logic        vc_preset,
    output logic        lock,
    output logic        loss_of_lock,
    output logic        loss_of_ref,
    output logic [4:0]  cmp_trim,
    input  logic [5:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata
);

`ifdef PLL_BOUNDS_FUNCTIONS
`include "pll_bounds_functions.svh"
`else
`include "pll_bounds.svh"
    function automatic logic [7:0] bound_icp16_min(input int z, input int c);
        return BOUND_ICP16_MIN[z][c];
    endfunction
    function automatic logic [7:0] bound_icp16_max(input int z, input int c);
        return BOUND_ICP16_MAX[z][c];
    endfunction
    function automatic logic [7:0] bound_gain_min(input int z, input int c);
        return BOUND_GAIN_MIN[z][c];
    endfunction
    function automatic logic [7:0] bound_gain_max(input int z, input int c);
        return BOUND_GAIN_MAX[z][c];
    endfunction
    function automatic logic [7:0] pump_scale_reset(input int i);
        return PUMP_SCALE[i];
    endfunction
    function automatic logic [7:0] search_step_reset(input int axis);
        return axis == 0 ? SEARCH_STEP_ICP16 : SEARCH_STEP_GAIN;
    endfunction
`endif

    // Fixed counts in reference cycles
    localparam int COUNT_CYCLES   = 256;
    localparam int COUNT_TARGET   = 256;
    localparam int PRESET_CYCLES  = 64;
    localparam int TRIM_SETTLE    = 1024;
    localparam int CODE_SETTLE    = 24;
    localparam int LOCK_CYCLES    = 1024;
    localparam int LOCK_TIMEOUT   = 16384;
    localparam int RECENTRE_WAIT  = 128;
    localparam int RECENTRE_STEPS = 64;
    localparam int DELAY_SETTLE   = 6;
    localparam int SCAN_SAMPLES   = 32;
    localparam int HANDSHAKE_WAIT = 64;
    localparam int RELEASE_EDGES  = 16;
    localparam int SEARCH_STEPS   = 32;
    localparam int MARKS          = 16;
    localparam int RESTARTS       = 2;

    // Detector reading: passes over the span (log2), and the spread of one
    // reading in 1/65536 of it, for the reset window of 4096 edges
    localparam int READ_PASSES_LOG2 = 4;
    localparam int SPREAD_RESET     = 410;

    // Register addresses
    localparam logic [5:0] ADDR_N         = 6'h00;
    localparam logic [5:0] ADDR_LAG       = 6'h01;
    localparam logic [5:0] ADDR_THRESHOLD = 6'h02;
    localparam logic [5:0] ADDR_SPREAD    = 6'h03;
    localparam logic [5:0] ADDR_STEP      = 6'h04;
    localparam logic [5:0] ADDR_WINDOW    = 6'h05;
    localparam logic [5:0] ADDR_COMMAND   = 6'h06;
    localparam logic [5:0] ADDR_STATUS    = 6'h07;
    localparam logic [5:0] ADDR_SEQUENCER = 6'h08;
    localparam logic [5:0] ADDR_READING   = 6'h09;
    localparam logic [5:0] ADDR_READING_H = 6'h0a;
    localparam logic [5:0] ADDR_LOOP      = 6'h0b;
    localparam logic [5:0] ADDR_RING      = 6'h0c;
    localparam logic [5:0] ADDR_DETECTOR  = 6'h0d;
    localparam logic [5:0] ADDR_TRIM      = 6'h0e;
    localparam logic [5:0] ADDR_COUNT     = 6'h0f;
    localparam logic [5:0] ADDR_PUMP      = 6'h1f;

    typedef enum logic [5:0] {
        S_PRESET, S_TRIM_SET, S_TRIM_SAMPLE,
        S_CAL_N, S_BAND_SET, S_BAND_LOW, S_BAND_HIGH, S_BAND_PICK,
        S_OFFSET_SET, S_OFFSET_COUNT, S_CAL_STORE,
        S_COUNT_SETTLE, S_COUNT_OPEN, S_COUNT_WAIT,
        S_SEARCH_START, S_SEARCH_ZETA, S_COARSE_NEXT, S_COARSE_RESULT, S_COARSE_DONE,
        S_FINE_NEXT, S_FINE_RESULT, S_FINE_DONE,
        S_SEARCH_END, S_SEARCH_LOCKED,
        S_TRY, S_TRY_PRESET, S_LOCK_WAIT, S_RECENTRE_WAIT, S_RECENTRE_DECIDE,
        S_SCAN_SET, S_SCAN_SAMPLE, S_READ_SET, S_READ_WINDOW, S_TRY_DONE,
        S_LOCKED,
        S_BG_STEP, S_BG_NEIGHBOUR, S_BG_NEIGHBOUR_DONE, S_BG_DECIDE, S_BG_END, S_BG_RETURN,
        S_NSTEP_REQUEST, S_NSTEP_WAIT, S_NSTEP_HOLD,
        S_REF_LOST, S_REF_RELEASE, S_RELOCK, S_RELOCK_DONE,
        S_FAIL,
        S_SPAN, S_BG_CURRENT_DONE
    } sequencer_t;

    typedef enum logic [1:0] {MODE_STARTUP, MODE_LOCKED, MODE_SEARCH} mode_t;

    // Configuration registers
    logic [4:0]  reg_n;
    logic [5:0]  reg_lag;
    logic [15:0] reg_threshold;
    logic [15:0] reg_spread;
    logic [7:0]  reg_step_icp16, reg_step_gain;
    logic [3:0]  reg_window;
    logic [2:0]  reg_passes;
    logic [7:0]  bound_icp_min [16];
    logic [7:0]  bound_icp_max [16];
    logic [7:0]  bound_gain_min_r [16];
    logic [7:0]  bound_gain_max_r [16];
    logic [7:0]  pump_scale [4];
    logic [1:0]  pump_index;

    logic command_restart, command_search, command_clear;

    // Sequencer
    sequencer_t  seq, count_return, try_return;
    mode_t       mode;
    logic [19:0] timer;
    logic [19:0] window_length;
    logic [6:0]  pass_count;
    logic [5:0]  pass;
    logic [7:0]  index;
    logic [5:0]  samples;
    logic [5:0]  highs;
    logic        first_decision;
    logic        trim_first, trim_upward;
    logic [2:0]  n_cal;
    logic [2:0]  n_active;
    logic [1:0]  speed_class;
    logic [3:0]  restarts;
    logic [4:0]  fine_index;
    logic [10:0] quiet_count;

    // Working codes
    logic [3:0] band_r;
    logic [7:0] offset_r;
    logic [7:0] icp16_r;
    logic [7:0] gain_r;
    logic [1:0] zeta_r;
    logic [4:0] dly_r;
    logic [2:0] sel_r;
    logic [4:0] trim_r;
    logic       pump_r, preset_r, settle_r;

    // Codes stored for each N (index (N - 8) / 2)
    logic [3:0] stored_band [5];
    logic [7:0] stored_offset [5];
    logic [7:0] stored_icp16 [5];
    logic [7:0] stored_gain [5];
    logic [1:0] stored_zeta [5];
    logic [4:0] stored_dly_first [5];
    logic [4:0] stored_dly_last [5];
    logic       stored_partial [5];

    // Frequency count
    logic        count_open;
    logic [9:0]  fb_count;
    logic        count_done_toggle, count_done_sync, count_done_last;
    logic [9:0]  count_value;
    logic [9:0]  count_low;
    logic        band_found;
    logic [3:0]  best_band;
    logic [10:0] best_distance, best_span;
    logic [10:0] nearest_error;

    // Detector
    logic [2:0]  magnitude;
    logic        magnitude_valid;
    logic [2:0]  decoded;
    logic        flush;
    logic [2:0]  base_state;
    logic [2:0]  other_state;
    logic        scan_phase;
    logic [4:0]  dly_first, dly_last;
    logic        partial;
    logic        span_held;
    logic [23:0] reading, last_reading;
    logic [23:0] reading_next;
    logic [7:0]  reading_count;

    // Search
    logic        try_lock_only, try_ok;
    logic [23:0] try_reading;
    logic [1:0]  search_zeta;
    logic [4:0]  block_icp, block_gain;
    logic [4:0]  best_block_icp, best_block_gain;
    logic        zeta_found, any_found;
    logic [23:0] zeta_best_reading, best_reading;
    logic [7:0]  best_icp16, best_gain;
    logic [1:0]  best_zeta;
    logic [7:0]  current_icp16, current_gain;
    logic [23:0] current_reading;
    logic [23:0] current_spread;
    logic [7:0]  search_step_icp16, search_step_gain;
    logic [5:0]  search_steps_done;
    logic [1:0]  neighbour;
    logic        neighbour_found;
    logic [7:0]  neighbour_icp16, neighbour_gain;
    logic [23:0] neighbour_reading;
    logic        search_armed;
    logic        search_request;
    logic        search_active;

    // Unlocked codes
    logic        mark_valid [MARKS];
    logic [17:0] mark_code [MARKS];
    logic [3:0]  mark_next;

    // Flags
    logic lock_r, loss_of_lock_r, cal_fail, recal_request, trim_fail, range_fail, startup_done;

    // Lock monitor
    logic [19:0] monitor_timer;
    logic        monitor_all_high, monitor_all_low, monitor_slip, monitor_slip_last;
    logic        monitor_loss;

    // Clock-domain crossings
    logic ref_toggle;
    logic loss_fb, loss_sync, release_toggle;
    logic [4:0] release_count;
    logic load_request, load_release;
    logic [2:0]  next_sel;
    logic [34:0] next_codes;
    logic [2:0]  loader_sel;
    logic [34:0] loader_codes;
    logic loader_sel_override, loader_code_override, loader_fast_settle;
    logic loader_ack, loader_ack_sync, loader_ack_last;

    logic [4:0] n_of_index [5];
    assign n_of_index = '{5'd8, 5'd10, 5'd12, 5'd14, 5'd16};

    // Pump code for a ratio, icp16 * scale / 128 rounded
    function automatic logic [7:0] scaled_icp(input logic [7:0] icp16, input logic [2:0] n_index);
        logic [16:0] product;
        logic [7:0]  scale;
        scale   = n_index < 3'd4 ? pump_scale[n_index[1:0]] : 8'd128;
        product = icp16 * scale + 17'd64;
        return product[16:15] != 2'd0 ? 8'd255 : product[14:7];
    endfunction

    // Bounds of the working damping code
    function automatic logic [3:0] bound_index(input logic [1:0] z, input logic [1:0] c);
        return {z, c};
    endfunction

    function automatic logic inside_bounds(input logic [1:0] z, input logic [7:0] icp16_code,
                                           input logic [7:0] gain_code);
        logic [3:0] i;
        i = bound_index(z, speed_class);
        return icp16_code >= bound_icp_min[i] && icp16_code <= bound_icp_max[i]
            && gain_code >= bound_gain_min_r[i] && gain_code <= bound_gain_max_r[i];
    endfunction

    function automatic logic is_marked(input logic [1:0] z, input logic [7:0] icp16_code,
                                       input logic [7:0] gain_code);
        logic found;
        found = 1'b0;
        for (int m = 0; m < MARKS; m++)
            if (mark_valid[m] && mark_code[m] == {z, icp16_code, gain_code})
                found = 1'b1;
        return found;
    endfunction

    // Clamp a block's centre into the bounds
    function automatic logic [7:0] clamp_code(input logic [8:0] code, input logic [7:0] low, input logic [7:0] high);
        if (code > {1'b0, high})
            return high;
        else if (code < {1'b0, low})
            return low;
        else
            return code[7:0];
    endfunction

    assign window_length = 20'd1 << reg_window;
    assign pass_count    = 7'd1 << reg_passes;

    // THRESHOLD counts one pass over the span
    logic [23:0] threshold_reading;
    assign threshold_reading = {8'd0, reg_threshold} << reg_passes;

    // Reading plus this edge's magnitude, held at full scale
    always_comb begin
        logic [24:0] sum;
        sum = {1'b0, reading} + {22'd0, magnitude_valid && !flush ? magnitude : 3'd0};
        reading_next = sum[24] ? '1 : sum[23:0];
    end

    // Register writes
    assign command_restart = reg_we && reg_addr == ADDR_COMMAND && reg_wdata[0];
    assign command_search  = reg_we && reg_addr == ADDR_COMMAND && reg_wdata[1];
    assign command_clear   = reg_we && reg_addr == ADDR_COMMAND && reg_wdata[2];

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            reg_n         <= 5'd16;
            reg_lag       <= 6'd16;
            reg_threshold <= 16'd3000;
            reg_spread    <= 16'(SPREAD_RESET);
            reg_step_icp16 <= search_step_reset(0);
            reg_step_gain  <= search_step_reset(1);
            reg_window    <= 4'd12;
            reg_passes    <= 3'(READ_PASSES_LOG2);
            for (int z = 0; z < 4; z++)
                for (int c = 0; c < 4; c++) begin
                    bound_icp_min[4 * z + c]    <= bound_icp16_min(z, c);
                    bound_icp_max[4 * z + c]    <= bound_icp16_max(z, c);
                    bound_gain_min_r[4 * z + c] <= bound_gain_min(z, c);
                    bound_gain_max_r[4 * z + c] <= bound_gain_max(z, c);
                end
            for (int i = 0; i < 4; i++)
                pump_scale[i] <= pump_scale_reset(i);
            pump_index <= '0;
        end else if (reg_we) begin
            case (reg_addr)
                ADDR_N:
                    if (reg_wdata >= 16'd8 && reg_wdata <= 16'd16 && !reg_wdata[0])
                        reg_n <= reg_wdata[4:0];
                ADDR_LAG:
                    if (reg_wdata >= 16'd1 && reg_wdata <= 16'd32)
                        reg_lag <= reg_wdata[5:0];
                ADDR_THRESHOLD: reg_threshold <= reg_wdata;
                ADDR_SPREAD:    reg_spread <= reg_wdata;
                // Allow a step of 0 on one axis, never on both
                ADDR_STEP:
                    if (reg_wdata[7:0] <= 8'd64 && reg_wdata[15:8] <= 8'd64 && reg_wdata != '0) begin
                        reg_step_icp16 <= reg_wdata[7:0];
                        reg_step_gain  <= reg_wdata[15:8];
                    end
                ADDR_WINDOW:
                    if (reg_wdata[3:0] >= 4'd4 && reg_wdata[3:0] <= 4'd12 && reg_wdata[7:4] <= 4'd6
                        && reg_wdata[15:8] == '0) begin
                        reg_window <= reg_wdata[3:0];
                        reg_passes <= reg_wdata[6:4];
                    end
                // A scale of 0 only selects the entry that reads back
                ADDR_PUMP:
                    if (reg_wdata[15:10] == '0) begin
                        pump_index <= reg_wdata[9:8];
                        if (reg_wdata[7:0] != '0)
                            pump_scale[reg_wdata[9:8]] <= reg_wdata[7:0];
                    end
                default:
                    if (reg_addr[5]) begin
                        if (!reg_addr[0]) begin
                            bound_icp_min[reg_addr[4:1]] <= reg_wdata[7:0];
                            bound_icp_max[reg_addr[4:1]] <= reg_wdata[15:8];
                        end else begin
                            bound_gain_min_r[reg_addr[4:1]] <= reg_wdata[7:0];
                            bound_gain_max_r[reg_addr[4:1]] <= reg_wdata[15:8];
                        end
                    end
            endcase
        end
    end

    // Register reads
    logic [2:0] read_n;
    assign read_n = (reg_addr[3:0] < 4'd15) ? 3'(reg_addr[3:0] / 4'd3) : 3'd0;

    always_comb begin
        reg_rdata = '0;
        case (reg_addr)
            ADDR_N:         reg_rdata = {11'd0, reg_n};
            ADDR_LAG:       reg_rdata = {10'd0, reg_lag};
            ADDR_THRESHOLD: reg_rdata = reg_threshold;
            ADDR_SPREAD:    reg_rdata = reg_spread;
            ADDR_STEP:      reg_rdata = {reg_step_gain, reg_step_icp16};
            ADDR_WINDOW:    reg_rdata = {9'd0, reg_passes, reg_window};
            ADDR_STATUS:    reg_rdata = {6'd0, range_fail, startup_done, search_active, partial, trim_fail,
                                         recal_request, cal_fail, loss_fb, loss_of_lock_r, lock_r};
            ADDR_SEQUENCER: reg_rdata = {8'd0, mode, seq};
            ADDR_READING:   reg_rdata = last_reading[15:0];
            ADDR_READING_H: reg_rdata = {reading_count, last_reading[23:16]};
            ADDR_LOOP:      reg_rdata = {gain_r, icp16_r};
            ADDR_RING:      reg_rdata = {offset_r, 4'd0, band_r};
            ADDR_DETECTOR:  reg_rdata = {2'd0, speed_class, zeta_r, dly_last, dly_first};
            ADDR_TRIM:      reg_rdata = {2'd0, search_steps_done, 3'd0, trim_r};
            ADDR_COUNT:     reg_rdata = {6'd0, count_value};
            ADDR_PUMP:      reg_rdata = {6'd0, pump_index, pump_scale[pump_index]};
            default:
                if (reg_addr[5]) begin
                    if (!reg_addr[0])
                        reg_rdata = {bound_icp_max[reg_addr[4:1]], bound_icp_min[reg_addr[4:1]]};
                    else
                        reg_rdata = {bound_gain_max_r[reg_addr[4:1]], bound_gain_min_r[reg_addr[4:1]]};
                end else if (reg_addr[4] && reg_addr[3:0] < 4'd15) begin
                    case (reg_addr[3:0] % 4'd3)
                        4'd0:    reg_rdata = {stored_offset[read_n], 4'd0, stored_band[read_n]};
                        4'd1:    reg_rdata = {stored_gain[read_n], stored_icp16[read_n]};
                        default: reg_rdata = {2'd0, stored_partial[read_n], stored_dly_last[read_n],
                                              stored_dly_first[read_n], 1'b0, stored_zeta[read_n]};
                    endcase
                end
        endcase
    end

    // Feedback-domain blocks
    pll_freq_counter frequency_counter (
        .fb_clk(fb_clk), .rst_n(rst_n), .window_open(count_open),
        .count(fb_count), .done_toggle(count_done_toggle)
    );

    pll_ref_monitor reference_monitor (
        .fb_clk(fb_clk), .rst_n(rst_n), .ref_toggle(ref_toggle), .slip_fb(slip_fb),
        .armed(pump_r), .release_toggle(release_toggle), .loss_of_ref(loss_fb)
    );

    pll_code_loader code_loader (
        .fb_clk(fb_clk), .rst_n(rst_n), .request_toggle(load_request), .release_toggle(load_release),
        .next_sel(next_sel), .next_codes(next_codes), .sel(loader_sel), .codes(loader_codes),
        .sel_override(loader_sel_override), .code_override(loader_code_override),
        .fast_settle(loader_fast_settle), .acknowledge_toggle(loader_ack)
    );

    pll_sync count_done_synchroniser (.clk(clk_ref), .rst_n(rst_n), .d(count_done_toggle), .q(count_done_sync));
    pll_sync loss_synchroniser (.clk(clk_ref), .rst_n(rst_n), .d(loss_fb), .q(loss_sync));
    pll_sync acknowledge_synchroniser (.clk(clk_ref), .rst_n(rst_n), .d(loader_ack), .q(loader_ack_sync));

    // The unlock detector's fb-side flop launches slip_fb on fb edges, which
    // sit on the reference edges in lock, so it passes two stages too
    logic slip_fb_sync;
    pll_sync slip_synchroniser (.clk(clk_ref), .rst_n(rst_n), .d(slip_fb), .q(slip_fb_sync));

    pll_detector detector (
        .clk(clk_ref), .rst_n(rst_n), .state(state), .lag(reg_lag), .flush(flush),
        .magnitude(magnitude), .valid(magnitude_valid), .decoded(decoded)
    );

    // Outputs
    assign band        = loader_code_override ? loader_codes[34:31] : band_r;
    assign offset      = loader_code_override ? loader_codes[30:23] : offset_r;
    assign icp         = loader_code_override ? loader_codes[22:15] : scaled_icp(icp16_r, n_active);
    assign gain        = loader_code_override ? loader_codes[14:7] : gain_r;
    assign zeta        = loader_code_override ? loader_codes[6:5] : zeta_r;
    assign dly         = loader_code_override ? loader_codes[4:0] : dly_r;
    assign sel         = loader_sel_override ? loader_sel : sel_r;
    assign fast_settle = settle_r | loader_fast_settle;
    assign pump_en     = pump_r & ~loss_fb;
    assign vc_preset   = preset_r;
    assign cmp_trim    = trim_r;
    assign lock        = lock_r & ~loss_fb;
    assign loss_of_lock = loss_of_lock_r;
    assign loss_of_ref = loss_fb;

    // Sequencer
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            seq               <= S_PRESET;
            count_return      <= S_PRESET;
            try_return        <= S_PRESET;
            mode              <= MODE_STARTUP;
            timer             <= '0;
            index             <= '0;
            samples           <= '0;
            highs             <= '0;
            first_decision    <= 1'b0;
            trim_first        <= 1'b1;
            trim_upward       <= 1'b0;
            n_cal             <= 3'd4;
            n_active          <= 3'd4;
            speed_class       <= '0;
            restarts          <= '0;
            fine_index        <= '0;
            quiet_count       <= '0;
            band_r            <= 4'd8;
            offset_r          <= 8'd128;
            icp16_r           <= 8'd64;
            gain_r            <= 8'd128;
            zeta_r            <= 2'd1;
            dly_r             <= '0;
            sel_r             <= 3'd4;
            trim_r            <= 5'd16;
            pump_r            <= 1'b0;
            preset_r          <= 1'b1;
            settle_r          <= 1'b1;
            for (int i = 0; i < 5; i++) begin
                stored_band[i]      <= 4'd8;
                stored_offset[i]    <= 8'd128;
                stored_icp16[i]     <= 8'd64;
                stored_gain[i]      <= 8'd128;
                stored_zeta[i]      <= 2'd1;
                stored_dly_first[i] <= 5'd0;
                stored_dly_last[i]  <= 5'd31;
                stored_partial[i]   <= 1'b1;
            end
            count_open        <= 1'b0;
            count_done_last   <= 1'b0;
            count_value       <= '0;
            count_low         <= '0;
            band_found        <= 1'b0;
            best_band         <= '0;
            best_distance     <= '0;
            best_span         <= '0;
            nearest_error     <= '1;
            flush             <= 1'b1;
            base_state        <= '0;
            other_state       <= '0;
            scan_phase        <= 1'b0;
            dly_first         <= '0;
            dly_last          <= 5'd31;
            partial           <= 1'b1;
            span_held         <= 1'b0;
            pass              <= '0;
            reading           <= '0;
            last_reading      <= '0;
            reading_count     <= '0;
            try_lock_only     <= 1'b0;
            try_ok            <= 1'b0;
            try_reading       <= '0;
            search_zeta       <= '0;
            block_icp         <= '0;
            block_gain        <= '0;
            best_block_icp    <= '0;
            best_block_gain   <= '0;
            zeta_found        <= 1'b0;
            any_found         <= 1'b0;
            zeta_best_reading <= '1;
            best_reading      <= '1;
            best_icp16        <= '0;
            best_gain         <= '0;
            best_zeta         <= '0;
            current_icp16     <= '0;
            current_gain      <= '0;
            current_reading   <= '0;
            current_spread    <= '0;
            search_step_icp16 <= '0;
            search_step_gain  <= '0;
            search_steps_done <= '0;
            neighbour         <= '0;
            neighbour_found   <= 1'b0;
            neighbour_icp16   <= '0;
            neighbour_gain    <= '0;
            neighbour_reading <= '1;
            search_armed      <= 1'b1;
            search_request    <= 1'b0;
            search_active     <= 1'b0;
            for (int m = 0; m < MARKS; m++) begin
                mark_valid[m] <= 1'b0;
                mark_code[m]  <= '0;
            end
            mark_next         <= '0;
            lock_r            <= 1'b0;
            loss_of_lock_r    <= 1'b0;
            cal_fail          <= 1'b0;
            recal_request     <= 1'b0;
            trim_fail         <= 1'b0;
            range_fail        <= 1'b0;
            startup_done      <= 1'b0;
            monitor_timer     <= '0;
            monitor_all_high  <= 1'b1;
            monitor_all_low   <= 1'b1;
            monitor_slip      <= 1'b0;
            monitor_slip_last <= 1'b0;
            monitor_loss      <= 1'b0;
            ref_toggle        <= 1'b0;
            release_toggle    <= 1'b0;
            release_count     <= '0;
            load_request      <= 1'b0;
            load_release      <= 1'b0;
            next_sel          <= '0;
            next_codes        <= '0;
            loader_ack_last   <= 1'b0;
        end else begin
            ref_toggle      <= ~ref_toggle;
            count_done_last <= count_done_sync;
            loader_ack_last <= loader_ack_sync;
            timer           <= timer + 20'd1;

            if (command_search)
                search_request <= 1'b1;

            if (command_clear) begin
                loss_of_lock_r <= 1'b0;
                recal_request  <= 1'b0;
                range_fail     <= 1'b0;
            end

            // Watch the lock while the loop runs on its chosen code
            if (mode == MODE_LOCKED && (seq == S_LOCKED || seq == S_SPAN || seq == S_SCAN_SET
                                        || seq == S_SCAN_SAMPLE || seq == S_READ_SET || seq == S_READ_WINDOW)) begin
                monitor_all_high <= monitor_all_high & vc_high;
                monitor_all_low  <= monitor_all_low & ~vc_high;
                monitor_slip     <= monitor_slip | slip_ref | slip_fb_sync;
                monitor_timer    <= monitor_timer + 20'd1;
                if (monitor_timer + 20'd1 >= window_length) begin
                    monitor_timer     <= '0;
                    monitor_all_high  <= 1'b1;
                    monitor_all_low   <= 1'b1;
                    monitor_slip      <= 1'b0;
                    monitor_slip_last <= monitor_slip | slip_ref | slip_fb_sync;

                    // Move the offset toward vref, the same step at every N
                    if ((monitor_all_high & vc_high) && offset_r != 8'd255) begin
                        offset_r <= offset_r + 8'd1;
                        for (int i = 0; i < 5; i++) begin
                            if (stored_offset[i] != 8'd255)
                                stored_offset[i] <= stored_offset[i] + 8'd1;
                            if (stored_offset[i] >= 8'd254)
                                recal_request <= 1'b1;
                        end
                        if (offset_r == 8'd254)
                            recal_request <= 1'b1;
                    end else if ((monitor_all_low & ~vc_high) && offset_r != 8'd0) begin
                        offset_r <= offset_r - 8'd1;
                        for (int i = 0; i < 5; i++) begin
                            if (stored_offset[i] != 8'd0)
                                stored_offset[i] <= stored_offset[i] - 8'd1;
                            if (stored_offset[i] <= 8'd1)
                                recal_request <= 1'b1;
                        end
                        if (offset_r == 8'd1)
                            recal_request <= 1'b1;
                    end

                    // Two windows in a row with a slip is a loss of lock
                    if (monitor_slip_last && (monitor_slip | slip_ref | slip_fb_sync)) begin
                        loss_of_lock_r    <= 1'b1;
                        lock_r            <= 1'b0;
                        monitor_slip_last <= 1'b0;
                        mark_valid[mark_next] <= 1'b1;
                        mark_code[mark_next]  <= {zeta_r, icp16_r, gain_r};
                        mark_next             <= mark_next + 4'd1;
                        monitor_loss          <= 1'b1;
                    end
                end
            end else begin
                monitor_timer     <= '0;
                monitor_all_high  <= 1'b1;
                monitor_all_low   <= 1'b1;
                monitor_slip      <= 1'b0;
                monitor_slip_last <= 1'b0;
            end

            case (seq)
                // Preset vctrl to vref with the pump off
                S_PRESET: begin
                    mode     <= MODE_STARTUP;
                    startup_done <= 1'b0;
                    span_held <= 1'b0;
                    pump_r   <= 1'b0;
                    preset_r <= 1'b1;
                    settle_r <= 1'b1;
                    lock_r   <= 1'b0;
                    search_active <= 1'b0;
                    if (timer >= TRIM_SETTLE) begin
                        trim_r     <= 5'd16;
                        n_cal      <= 3'd4;
                        trim_first <= 1'b1;
                        trim_fail  <= 1'b0;
                        timer      <= '0;
                        seq        <= S_TRIM_SET;
                    end
                end

                // Drop two compares after each trim change
                S_TRIM_SET:
                    if (timer >= 1) begin
                        samples <= '0;
                        highs   <= '0;
                        seq     <= S_TRIM_SAMPLE;
                    end

                // Keep the lowest code that reads high, walking from 16
                S_TRIM_SAMPLE:
                    if (samples == 6'd7) begin
                        logic high, upward;
                        high   = highs >= 6'd4;
                        upward = trim_first ? !high : trim_upward;
                        trim_first  <= 1'b0;
                        trim_upward <= upward;
                        timer       <= '0;
                        seq         <= S_TRIM_SET;
                        if (upward && high) begin
                            seq <= S_CAL_N;
                        end else if (upward && trim_r == 5'd31) begin
                            trim_fail <= 1'b1;
                            seq       <= S_CAL_N;
                        end else if (upward) begin
                            trim_r <= trim_r + 5'd1;
                        end else if (!high) begin
                            trim_r <= trim_r + 5'd1;
                            seq    <= S_CAL_N;
                        end else if (trim_r == 5'd0) begin
                            trim_fail <= 1'b1;
                            seq       <= S_CAL_N;
                        end else begin
                            trim_r <= trim_r - 5'd1;
                        end
                    end else begin
                        samples <= samples + 6'd1;
                        highs   <= highs + {5'd0, vc_high};
                    end

                // Band and offset for each N, highest first
                S_CAL_N: begin
                    sel_r         <= n_cal;
                    band_r        <= '0;
                    band_found    <= 1'b0;
                    nearest_error <= '1;
                    best_band     <= '0;
                    seq           <= S_BAND_SET;
                end

                S_BAND_SET: begin
                    offset_r     <= 8'd0;
                    count_return <= S_BAND_LOW;
                    timer        <= '0;
                    seq          <= S_COUNT_SETTLE;
                end

                S_BAND_LOW: begin
                    count_low    <= count_value;
                    offset_r     <= 8'd255;
                    count_return <= S_BAND_HIGH;
                    timer        <= '0;
                    seq          <= S_COUNT_SETTLE;
                end

                // Keep the band whose target lies nearest the middle of its span
                S_BAND_HIGH: begin
                    logic [10:0] distance, span;
                    logic [10:0] miss;
                    span = {1'b0, count_value} - {1'b0, count_low};
                    distance = ({1'b0, count_low} + {1'b0, count_value} > 11'(2 * COUNT_TARGET))
                             ? {1'b0, count_low} + {1'b0, count_value} - 11'(2 * COUNT_TARGET)
                             : 11'(2 * COUNT_TARGET) - {1'b0, count_low} - {1'b0, count_value};
                    if (count_low <= COUNT_TARGET && count_value >= COUNT_TARGET && count_value > count_low) begin
                        if (!band_found || 22'(distance) * 22'(best_span) < 22'(best_distance) * 22'(span)) begin
                            band_found    <= 1'b1;
                            best_band     <= band_r;
                            best_distance <= distance;
                            best_span     <= span;
                        end
                    end else if (!band_found) begin
                        miss = (count_value < COUNT_TARGET) ? 11'(COUNT_TARGET) - {1'b0, count_value}
                                                            : {1'b0, count_low} - 11'(COUNT_TARGET);
                        if (miss < nearest_error) begin
                            nearest_error <= miss;
                            best_band     <= band_r;
                        end
                    end
                    seq <= S_BAND_PICK;
                end

                S_BAND_PICK:
                    if (band_r != 4'd15) begin
                        band_r <= band_r + 4'd1;
                        seq    <= S_BAND_SET;
                    end else begin
                        band_r <= best_band;
                        if (!band_found)
                            range_fail <= 1'b1;
                        offset_r <= 8'd0;
                        index    <= 8'd128;
                        seq      <= S_OFFSET_SET;
                    end

                // Offset by successive approximation on the count
                S_OFFSET_SET: begin
                    offset_r     <= offset_r | index;
                    count_return <= S_OFFSET_COUNT;
                    timer        <= '0;
                    seq          <= S_COUNT_SETTLE;
                end

                S_OFFSET_COUNT: begin
                    if (count_value >= COUNT_TARGET)
                        offset_r <= offset_r & ~index;
                    if (index == 8'd1)
                        seq <= S_CAL_STORE;
                    else begin
                        index <= index >> 1;
                        seq   <= S_OFFSET_SET;
                    end
                end

                S_CAL_STORE: begin
                    stored_band[n_cal]   <= band_r;
                    stored_offset[n_cal] <= offset_r;
                    if (n_cal == 3'd4)
                        speed_class <= band_r[3:2];
                    if (n_cal == 3'd0)
                        seq <= S_SEARCH_START;
                    else begin
                        n_cal <= n_cal - 3'd1;
                        seq   <= S_CAL_N;
                    end
                end

                // Frequency count over 256 reference cycles
                S_COUNT_SETTLE:
                    if (timer >= CODE_SETTLE) begin
                        count_open <= 1'b1;
                        timer      <= '0;
                        seq        <= S_COUNT_OPEN;
                    end

                S_COUNT_OPEN:
                    if (timer >= COUNT_CYCLES - 1) begin
                        count_open <= 1'b0;
                        timer      <= '0;
                        seq        <= S_COUNT_WAIT;
                    end

                // A dead feedback clock never answers, so its count is zero
                S_COUNT_WAIT:
                    if (count_done_sync != count_done_last) begin
                        count_value <= fb_count;
                        seq         <= count_return;
                    end else if (timer >= HANDSHAKE_WAIT) begin
                        count_value <= '0;
                        seq         <= count_return;
                    end

                // Coarse-fine search inside the bounds of each damping code
                S_SEARCH_START: begin
                    n_active    <= 3'((reg_n - 5'd8) >> 1);
                    sel_r       <= 3'((reg_n - 5'd8) >> 1);
                    search_zeta <= '0;
                    any_found   <= 1'b0;
                    best_reading <= '1;
                    span_held   <= 1'b0;
                    seq         <= S_SEARCH_ZETA;
                end

                S_SEARCH_ZETA: begin
                    logic [3:0] i;
                    i = bound_index(search_zeta, speed_class);
                    block_icp         <= '0;
                    block_gain        <= '0;
                    zeta_found        <= 1'b0;
                    zeta_best_reading <= '1;
                    if (bound_icp_min[i] > bound_icp_max[i] || bound_gain_min_r[i] > bound_gain_max_r[i])
                        seq <= S_FINE_DONE;
                    else
                        seq <= S_COARSE_NEXT;
                end

                S_COARSE_NEXT: begin
                    logic [3:0] i;
                    logic [7:0] icp_code, gain_code;
                    i = bound_index(search_zeta, speed_class);
                    icp_code  = clamp_code(9'(bound_icp_min[i] + {block_icp, 4'd8}), bound_icp_min[i], bound_icp_max[i]);
                    gain_code = clamp_code(9'(bound_gain_min_r[i] + {block_gain, 4'd8}), bound_gain_min_r[i],
                                           bound_gain_max_r[i]);
                    if (10'(bound_gain_min_r[i]) + {1'b0, block_gain, 4'd0} > 10'(bound_gain_max_r[i])) begin
                        seq <= S_COARSE_DONE;
                    end else if (10'(bound_icp_min[i]) + {1'b0, block_icp, 4'd0} > 10'(bound_icp_max[i])) begin
                        block_icp  <= '0;
                        block_gain <= block_gain + 5'd1;
                    end else if (is_marked(search_zeta, icp_code, gain_code)) begin
                        block_icp <= block_icp + 5'd1;
                    end else begin
                        zeta_r        <= search_zeta;
                        icp16_r       <= icp_code;
                        gain_r        <= gain_code;
                        try_lock_only <= 1'b0;
                        try_return    <= S_COARSE_RESULT;
                        seq           <= S_TRY;
                    end
                end

                S_COARSE_RESULT: begin
                    if (try_ok && try_reading < zeta_best_reading) begin
                        zeta_found        <= 1'b1;
                        zeta_best_reading <= try_reading;
                        best_block_icp    <= block_icp;
                        best_block_gain   <= block_gain;
                    end
                    if (try_ok && try_reading < best_reading) begin
                        any_found    <= 1'b1;
                        best_reading <= try_reading;
                        best_icp16   <= icp16_r;
                        best_gain    <= gain_r;
                        best_zeta    <= zeta_r;
                    end
                    try_ok    <= 1'b0;
                    block_icp <= block_icp + 5'd1;
                    seq       <= S_COARSE_NEXT;
                end

                // Then the sixteen codes of the best block
                S_COARSE_DONE: begin
                    fine_index <= '0;
                    if (zeta_found)
                        seq <= S_FINE_NEXT;
                    else
                        seq <= S_FINE_DONE;
                end

                S_FINE_NEXT: begin
                    logic [3:0] i;
                    logic [9:0] icp_raw, gain_raw;
                    i = bound_index(search_zeta, speed_class);
                    icp_raw  = 10'(bound_icp_min[i]) + {1'b0, best_block_icp, 4'd0} + {6'd0, fine_index[1:0], 2'd2};
                    gain_raw = 10'(bound_gain_min_r[i]) + {1'b0, best_block_gain, 4'd0} + {6'd0, fine_index[3:2], 2'd2};
                    if (fine_index == 5'd16) begin
                        seq <= S_FINE_DONE;
                    end else if (icp_raw > 10'(bound_icp_max[i]) || gain_raw > 10'(bound_gain_max_r[i])
                                 || is_marked(search_zeta, icp_raw[7:0], gain_raw[7:0])) begin
                        fine_index <= fine_index + 5'd1;
                    end else begin
                        zeta_r        <= search_zeta;
                        icp16_r       <= icp_raw[7:0];
                        gain_r        <= gain_raw[7:0];
                        try_lock_only <= 1'b0;
                        try_return    <= S_FINE_RESULT;
                        seq           <= S_TRY;
                    end
                end

                S_FINE_RESULT: begin
                    if (try_ok && try_reading < best_reading) begin
                        any_found    <= 1'b1;
                        best_reading <= try_reading;
                        best_icp16   <= icp16_r;
                        best_gain    <= gain_r;
                        best_zeta    <= zeta_r;
                    end
                    try_ok <= 1'b0;
                    fine_index  <= fine_index + 5'd1;
                    seq    <= S_FINE_NEXT;
                end

                S_FINE_DONE:
                    if (search_zeta == 2'd3)
                        seq <= S_SEARCH_END;
                    else begin
                        search_zeta <= search_zeta + 2'd1;
                        seq         <= S_SEARCH_ZETA;
                    end

                // Settle on the best code, or hold a safe one
                S_SEARCH_END:
                    if (!any_found) begin
                        cal_fail <= 1'b1;
                        seq      <= S_FAIL;
                    end else begin
                        zeta_r        <= best_zeta;
                        icp16_r       <= best_icp16;
                        gain_r        <= best_gain;
                        for (int i = 0; i < 5; i++) begin
                            stored_icp16[i] <= best_icp16;
                            stored_gain[i]  <= best_gain;
                            stored_zeta[i]  <= best_zeta;
                        end
                        try_lock_only <= 1'b1;
                        try_return    <= S_SEARCH_LOCKED;
                        seq           <= S_TRY;
                    end

                // Try one code: close, wait for lock, re-centre, find the state, read
                S_TRY: begin
                    band_r      <= stored_band[n_active];
                    sel_r       <= n_active;
                    timer       <= '0;
                    samples     <= '0;
                    quiet_count <= '0;
                    try_ok      <= 1'b0;
                    if (preset_r || !pump_r)
                        seq <= S_TRY_PRESET;
                    else
                        seq <= S_LOCK_WAIT;
                end

                S_TRY_PRESET: begin
                    preset_r <= 1'b1;
                    pump_r   <= 1'b0;
                    settle_r <= 1'b1;
                    offset_r <= stored_offset[n_active];
                    if (timer >= PRESET_CYCLES) begin
                        preset_r    <= 1'b0;
                        pump_r      <= 1'b1;
                        settle_r    <= 1'b0;
                        quiet_count <= '0;
                        timer       <= '0;
                        seq         <= S_LOCK_WAIT;
                    end
                end

                // Lock is LOCK_CYCLES in a row with no slip
                S_LOCK_WAIT:
                    if (!(slip_ref || slip_fb_sync) && quiet_count >= 11'(LOCK_CYCLES - 1)) begin
                        quiet_count <= '0;
                        if (try_lock_only) begin
                            try_ok <= 1'b1;
                            seq    <= S_TRY_DONE;
                        end else begin
                            timer   <= '0;
                            samples <= '0;
                            highs   <= '0;
                            index   <= '0;
                            seq     <= S_RECENTRE_WAIT;
                        end
                    end else if (timer >= LOCK_TIMEOUT) begin
                        lock_r                <= 1'b0;
                        quiet_count           <= '0;
                        mark_valid[mark_next] <= 1'b1;
                        mark_code[mark_next]  <= {zeta_r, icp16_r, gain_r};
                        mark_next             <= mark_next + 4'd1;
                        seq                   <= S_TRY_DONE;
                    end else begin
                        quiet_count <= (slip_ref || slip_fb_sync) ? 11'd0 : quiet_count + 11'd1;
                    end

                // Step the offset toward vref until vc_high flips
                S_RECENTRE_WAIT:
                    if (timer >= RECENTRE_WAIT) begin
                        if (samples == 6'd8) begin
                            timer <= '0;
                            seq   <= S_RECENTRE_DECIDE;
                        end else begin
                            samples <= samples + 6'd1;
                            highs   <= (samples == 6'd0 ? 6'd0 : highs) + {5'd0, vc_high};
                        end
                    end

                S_RECENTRE_DECIDE: begin
                    logic decision;
                    decision = highs >= 6'd5;
                    samples  <= '0;
                    highs    <= '0;
                    if (index == 8'd0)
                        first_decision <= decision;
                    if ((index != 8'd0 && decision != first_decision) || index >= RECENTRE_STEPS) begin
                        stored_offset[n_active] <= offset_r;
                        index <= '0;
                        seq   <= S_SPAN;
                    end else if ((index == 8'd0 ? decision : first_decision) && offset_r != 8'd255) begin
                        offset_r <= offset_r + 8'd1;
                        index    <= index + 8'd1;
                        seq      <= S_RECENTRE_WAIT;
                    end else if (!(index == 8'd0 ? decision : first_decision) && offset_r != 8'd0) begin
                        offset_r <= offset_r - 8'd1;
                        index    <= index + 8'd1;
                        seq      <= S_RECENTRE_WAIT;
                    end else begin
                        recal_request <= 1'b1;
                        stored_offset[n_active] <= offset_r;
                        index <= '0;
                        seq   <= S_SPAN;
                    end
                end

                // Read on the span held for this search, or find it first
                S_SPAN: begin
                    timer   <= '0;
                    pass    <= '0;
                    reading <= '0;
                    if (span_held) begin
                        dly_r <= dly_first;
                        seq   <= S_READ_SET;
                    end else begin
                        dly_r      <= 5'd0;
                        scan_phase <= 1'b0;
                        seq        <= S_SCAN_SET;
                    end
                end

                // Find the delay codes of one whole state. A boundary is where
                // most samples show the next state, so a flicker back to the
                // old state near the first boundary cannot end the state early.
                S_SCAN_SET:
                    if (timer >= DELAY_SETTLE) begin
                        samples <= '0;
                        highs   <= '0;
                        timer   <= '0;
                        seq     <= S_SCAN_SAMPLE;
                    end

                // Take one sample every fourth edge, so that the count spans
                // several ripple periods
                S_SCAN_SAMPLE:
                    if (samples == 6'(SCAN_SAMPLES)) begin
                        logic [2:0] next;
                        logic       moved;
                        next  = (base_state == 3'd5) ? 3'd0 : base_state + 3'd1;
                        moved = highs > 6'(SCAN_SAMPLES / 2);
                        timer <= '0;
                        if (dly_r == 5'd0) begin
                            if (!moved)
                                base_state <= other_state;
                            dly_r <= 5'd1;
                            seq   <= S_SCAN_SET;
                        end else if (moved && !scan_phase) begin
                            scan_phase <= 1'b1;
                            base_state <= next;
                            dly_first  <= dly_r;
                            if (dly_r == 5'd31) begin
                                dly_first <= 5'd0;
                                dly_last  <= 5'd31;
                                partial   <= 1'b1;
                                span_held <= 1'b1;
                                dly_r     <= 5'd0;
                                seq       <= S_READ_SET;
                            end else begin
                                dly_r <= dly_r + 5'd1;
                                seq   <= S_SCAN_SET;
                            end
                        end else if (moved && scan_phase) begin
                            // Centre the span on a boundary where the line allows,
                            // so that its ends lie mid-state, where the phase
                            // rarely crosses
                            logic [5:0] width, half, rest;
                            width = {1'b0, dly_r} - {1'b0, dly_first};
                            half  = width >> 1;
                            rest  = width - half;
                            if ({1'b0, dly_r} + half <= 6'd32) begin
                                dly_first <= 5'(dly_first + half);
                                dly_last  <= 5'(dly_r + half - 6'd1);
                                dly_r     <= 5'(dly_first + half);
                            end else if ({1'b0, dly_first} >= rest) begin
                                dly_first <= 5'(dly_first - rest);
                                dly_last  <= 5'(dly_first + half - 6'd1);
                                dly_r     <= 5'(dly_first - rest);
                            end else begin
                                dly_last <= dly_r - 5'd1;
                                dly_r    <= dly_first;
                            end
                            partial   <= 1'b0;
                            span_held <= 1'b1;
                            seq       <= S_READ_SET;
                        end else if (dly_r == 5'd31) begin
                            // No whole state on the line: read every code
                            dly_first <= 5'd0;
                            dly_last  <= 5'd31;
                            partial   <= 1'b1;
                            span_held <= 1'b1;
                            dly_r     <= 5'd0;
                            seq       <= S_READ_SET;
                        end else begin
                            dly_r <= dly_r + 5'd1;
                            seq   <= S_SCAN_SET;
                        end
                        reading <= '0;
                    end else if (timer[1:0] == 2'd0) begin
                        logic [2:0] next;
                        next = (base_state == 3'd5) ? 3'd0 : base_state + 3'd1;
                        samples <= samples + 6'd1;
                        if (dly_r == 5'd0) begin
                            // At code 0, count the first sample's state and keep another one seen
                            if (samples == 6'd0)
                                base_state <= decoded;
                            highs <= highs + {5'd0, samples == 6'd0 || decoded == base_state};
                            if (samples != 6'd0 && decoded != base_state)
                                other_state <= decoded;
                        end else begin
                            highs <= highs + {5'd0, decoded == next};
                        end
                    end

                // Sum the windows over the codes of the state, pass after pass
                S_READ_SET: begin
                    flush <= 1'b1;
                    if (timer >= DELAY_SETTLE) begin
                        flush <= 1'b0;
                        timer <= '0;
                        seq   <= S_READ_WINDOW;
                    end
                end

                S_READ_WINDOW: begin
                    reading <= reading_next;
                    if (mode != MODE_LOCKED && (slip_ref || slip_fb_sync)) begin
                        mark_valid[mark_next] <= 1'b1;
                        mark_code[mark_next]  <= {zeta_r, icp16_r, gain_r};
                        mark_next             <= mark_next + 4'd1;
                        flush                 <= 1'b1;
                        seq                   <= S_TRY_DONE;
                    end else if (timer >= window_length - 20'd1 + 20'(reg_lag)) begin
                        timer <= '0;
                        flush <= 1'b1;
                        if (dly_r == dly_last && 7'(pass) == pass_count - 7'd1) begin
                            stored_dly_first[n_active] <= dly_first;
                            stored_dly_last[n_active]  <= dly_last;
                            stored_partial[n_active]   <= partial;
                            last_reading  <= reading_next;
                            try_reading   <= reading_next;
                            reading_count <= reading_count + 8'd1;
                            try_ok        <= 1'b1;
                            seq           <= S_TRY_DONE;
                        end else if (dly_r == dly_last) begin
                            pass  <= pass + 6'd1;
                            dly_r <= dly_first;
                            seq   <= S_READ_SET;
                        end else begin
                            dly_r <= dly_r + 5'd1;
                            seq   <= S_READ_SET;
                        end
                    end
                end

                S_TRY_DONE: begin
                    flush <= 1'b1;
                    timer <= '0;
                    seq   <= try_return;
                end

                // In lock: read continuously, start a search when the reading is high
                S_LOCKED: begin
                    mode          <= MODE_LOCKED;
                    search_active <= 1'b0;
                    if (loss_sync) begin
                        seq <= S_REF_LOST;
                    end else if (command_restart) begin
                        timer <= '0;
                        seq   <= S_PRESET;
                    end else if (reg_n != n_of_index[n_active]) begin
                        seq <= S_NSTEP_REQUEST;
                    end else if (try_ok && (search_request || (search_armed && try_reading > threshold_reading))) begin
                        try_ok         <= 1'b0;
                        search_request <= 1'b0;
                        seq    <= S_BG_STEP;
                        mode   <= MODE_SEARCH;
                        search_active     <= 1'b1;
                        span_held         <= 1'b0;
                        current_icp16     <= icp16_r;
                        current_gain      <= gain_r;
                        search_step_icp16 <= reg_step_icp16;
                        search_step_gain  <= reg_step_gain;
                        search_steps_done <= '0;
                    end else begin
                        if (try_ok && try_reading <= threshold_reading)
                            search_armed <= 1'b1;
                        try_ok        <= 1'b0;
                        try_lock_only <= 1'b0;
                        try_return    <= S_LOCKED;
                        seq           <= S_SPAN;
                    end
                end

                // Background search: read the current code again, then its neighbours
                S_BG_STEP:
                    if (search_steps_done >= SEARCH_STEPS || (search_step_icp16 == 8'd0 && search_step_gain == 8'd0)) begin
                        seq <= S_BG_END;
                    end else begin
                        icp16_r       <= current_icp16;
                        gain_r        <= current_gain;
                        try_lock_only <= 1'b0;
                        try_return    <= S_BG_CURRENT_DONE;
                        seq           <= S_TRY;
                    end

                // A current code that slipped loses to any neighbour read
                S_BG_CURRENT_DONE: begin
                    current_reading   <= try_ok ? try_reading : '1;
                    current_spread    <= 24'(({16'd0, try_reading} * {24'd0, reg_spread}) >> 16);
                    try_ok            <= 1'b0;
                    neighbour         <= '0;
                    neighbour_found   <= 1'b0;
                    neighbour_reading <= '1;
                    if (loss_sync)
                        seq <= S_REF_LOST;
                    else if (reg_n != n_of_index[n_active]) begin
                        search_active <= 1'b0;
                        mode          <= MODE_LOCKED;
                        seq           <= S_NSTEP_REQUEST;
                    end else
                        seq <= S_BG_NEIGHBOUR;
                end

                S_BG_NEIGHBOUR: begin
                    logic [8:0] icp_candidate, gain_candidate;
                    icp_candidate  = {1'b0, current_icp16};
                    gain_candidate = {1'b0, current_gain};
                    case (neighbour)
                        2'd0: icp_candidate  = {1'b0, current_icp16} + {1'b0, search_step_icp16};
                        2'd1: icp_candidate  = {1'b0, current_icp16} - {1'b0, search_step_icp16};
                        2'd2: gain_candidate = {1'b0, current_gain} + {1'b0, search_step_gain};
                        default: gain_candidate = {1'b0, current_gain} - {1'b0, search_step_gain};
                    endcase
                    // Skip an axis whose step has reached 0
                    if ((neighbour[1] ? search_step_gain : search_step_icp16) != 8'd0
                        && !icp_candidate[8] && !gain_candidate[8]
                        && inside_bounds(zeta_r, icp_candidate[7:0], gain_candidate[7:0])
                        && !is_marked(zeta_r, icp_candidate[7:0], gain_candidate[7:0])) begin
                        icp16_r       <= icp_candidate[7:0];
                        gain_r        <= gain_candidate[7:0];
                        try_lock_only <= 1'b0;
                        try_return    <= S_BG_NEIGHBOUR_DONE;
                        seq           <= S_TRY;
                    end else begin
                        try_ok <= 1'b0;
                        seq    <= S_BG_NEIGHBOUR_DONE;
                    end
                end

                // Return to the current code, at once after a slip
                S_BG_NEIGHBOUR_DONE: begin
                    icp16_r <= current_icp16;
                    gain_r  <= current_gain;
                    if (try_ok && try_reading < neighbour_reading) begin
                        neighbour_found   <= 1'b1;
                        neighbour_reading <= try_reading;
                        neighbour_icp16   <= icp16_r;
                        neighbour_gain    <= gain_r;
                    end
                    try_ok <= 1'b0;
                    if (loss_sync)
                        seq <= S_REF_LOST;
                    else if (reg_n != n_of_index[n_active]) begin
                        search_active <= 1'b0;
                        mode          <= MODE_LOCKED;
                        seq           <= S_NSTEP_REQUEST;
                    end else if (neighbour == 2'd3)
                        seq <= S_BG_DECIDE;
                    else begin
                        neighbour <= neighbour + 2'd1;
                        seq       <= S_BG_NEIGHBOUR;
                    end
                end

                // Move only when the best neighbour is lower by more than the spread
                S_BG_DECIDE: begin
                    if (neighbour_found && current_spread < current_reading
                        && neighbour_reading < current_reading - current_spread) begin
                        current_icp16 <= neighbour_icp16;
                        current_gain  <= neighbour_gain;
                    end else begin
                        search_step_icp16 <= search_step_icp16 >> 1;
                        search_step_gain  <= search_step_gain >> 1;
                    end
                    search_steps_done <= search_steps_done + 6'd1;
                    seq <= S_BG_STEP;
                end

                S_BG_END: begin
                    icp16_r <= current_icp16;
                    gain_r  <= current_gain;
                    stored_icp16[n_active] <= current_icp16;
                    stored_gain[n_active]  <= current_gain;
                    search_armed  <= 1'b0;
                    try_lock_only <= 1'b1;
                    try_return    <= S_BG_RETURN;
                    seq           <= S_TRY;
                end

                S_BG_RETURN: begin
                    search_active <= 1'b0;
                    try_ok        <= 1'b0;
                    if (try_ok) begin
                        lock_r <= 1'b1;
                        mode   <= MODE_LOCKED;
                        seq    <= S_LOCKED;
                    end else begin
                        seq <= S_RELOCK;
                    end
                end

                // N step: load the stored codes at one terminal count
                S_NSTEP_REQUEST: begin
                    logic [2:0] n_next;
                    n_next = 3'((reg_n - 5'd8) >> 1);
                    span_held  <= 1'b0;
                    next_sel   <= n_next;
                    next_codes <= {stored_band[n_next], stored_offset[n_next],
                                   scaled_icp(stored_icp16[n_next], n_next), stored_gain[n_next],
                                   stored_zeta[n_next], stored_dly_first[n_next]};
                    load_request <= ~load_request;
                    timer        <= '0;
                    seq          <= S_NSTEP_WAIT;
                end

                S_NSTEP_WAIT:
                    if (loader_ack_sync != loader_ack_last || timer >= HANDSHAKE_WAIT) begin
                        band_r       <= next_codes[34:31];
                        offset_r     <= next_codes[30:23];
                        n_active     <= next_sel;
                        icp16_r      <= stored_icp16[next_sel];
                        gain_r       <= next_codes[14:7];
                        zeta_r       <= next_codes[6:5];
                        dly_r        <= next_codes[4:0];
                        sel_r        <= next_sel;
                        load_release <= ~load_release;
                        timer        <= '0;
                        seq          <= S_NSTEP_HOLD;
                    end

                S_NSTEP_HOLD:
                    if (loss_sync)
                        seq <= S_REF_LOST;
                    else if (timer >= window_length) begin
                        try_ok <= 1'b0;
                        seq    <= S_LOCKED;
                    end

                // Loss of reference: pump already off from the fb domain
                S_REF_LOST: begin
                    pump_r        <= 1'b0;
                    lock_r        <= 1'b0;
                    search_active <= 1'b0;
                    release_count <= release_count + 5'd1;
                    if (!loss_sync)
                        release_count <= '0;
                    if (release_count >= 5'(RELEASE_EDGES - 1)) begin
                        release_toggle <= ~release_toggle;
                        release_count  <= '0;
                        timer          <= '0;
                        seq            <= S_REF_RELEASE;
                    end
                end

                S_REF_RELEASE:
                    if (!startup_done && (!loss_sync || timer >= HANDSHAKE_WAIT)) begin
                        timer <= '0;
                        seq   <= S_PRESET;
                    end else if (!loss_sync || timer >= HANDSHAKE_WAIT) begin
                        icp16_r <= stored_icp16[n_active];
                        gain_r  <= stored_gain[n_active];
                        zeta_r  <= stored_zeta[n_active];
                        mode    <= MODE_STARTUP;
                        preset_r <= 1'b1;
                        try_lock_only <= 1'b1;
                        try_return    <= S_RELOCK_DONE;
                        seq           <= S_TRY;
                    end

                // Loss of lock: wait again on the same code
                S_RELOCK: begin
                    mode          <= MODE_STARTUP;
                    try_lock_only <= 1'b1;
                    try_return    <= S_RELOCK_DONE;
                    seq           <= S_TRY;
                end

                // Lock on the chosen or stored code, else start up again or fail
                S_SEARCH_LOCKED, S_RELOCK_DONE:
                    if (try_ok) begin
                        if (seq == S_SEARCH_LOCKED) begin
                            startup_done <= 1'b1;
                            restarts     <= '0;
                        end
                        lock_r <= 1'b1;
                        try_ok <= 1'b0;
                        mode   <= MODE_LOCKED;
                        seq    <= S_LOCKED;
                    end else if (restarts >= RESTARTS) begin
                        cal_fail <= 1'b1;
                        seq      <= S_FAIL;
                    end else begin
                        restarts <= restarts + 4'd1;
                        timer    <= '0;
                        seq      <= S_PRESET;
                    end

                // Calibration failed: hold vctrl at vref on the counted band and offset
                S_FAIL: begin
                    pump_r   <= 1'b0;
                    preset_r <= 1'b1;
                    lock_r   <= 1'b0;
                    band_r   <= stored_band[n_active];
                    offset_r <= stored_offset[n_active];
                    search_active <= 1'b0;
                    if (command_restart) begin
                        cal_fail <= 1'b0;
                        restarts <= '0;
                        timer    <= '0;
                        seq      <= S_PRESET;
                    end
                end

                default: seq <= S_PRESET;
            endcase

            if (monitor_loss) begin
                monitor_loss <= 1'b0;
                timer        <= '0;
                seq          <= S_RELOCK;
            end

            // A new N or a restart cuts a reading or a search short
            if ((mode == MODE_LOCKED || mode == MODE_SEARCH)
                && (seq == S_LOCKED || seq == S_SPAN || seq == S_SCAN_SET || seq == S_SCAN_SAMPLE
                    || seq == S_READ_SET || seq == S_READ_WINDOW || seq == S_TRY || seq == S_LOCK_WAIT
                    || seq == S_RECENTRE_WAIT || seq == S_RECENTRE_DECIDE || seq == S_BG_STEP
                    || seq == S_BG_CURRENT_DONE || seq == S_BG_NEIGHBOUR || seq == S_BG_NEIGHBOUR_DONE
                    || seq == S_BG_DECIDE)) begin
                if (command_restart) begin
                    timer <= '0;
                    seq   <= S_PRESET;
                end else if (reg_n != n_of_index[n_active] && !monitor_loss) begin
                    flush         <= 1'b1;
                    search_active <= 1'b0;
                    mode          <= MODE_LOCKED;
                    seq           <= S_NSTEP_REQUEST;
                end
            end

            // Loss of reference overrides every closed-loop state
            if (loss_sync && pump_r && seq != S_REF_LOST) begin
                pump_r <= 1'b0;
                lock_r <= 1'b0;
                release_count <= '0;
                seq    <= S_REF_LOST;
            end
        end
    end

endmodule
