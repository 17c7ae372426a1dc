// Reset test of pll_ctrl
`timescale 1ps / 1ps

module reset_test;

    localparam int CYCLES_AFTER_RESET = 400;

    logic        clk_ref = 1'b0;
    logic        fb_clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [2:0]  state = 3'b100;
    logic        slip_ref = 1'b0;
    logic        slip_fb = 1'b0;
    logic        vc_high = 1'b0;
    logic [5:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic        reg_we = 1'b0;

    logic [7:0]  icp, gain, offset;
    logic [3:0]  band;
    logic [2:0]  sel;
    logic        fast_settle;
    logic [1:0]  zeta;
    logic [4:0]  dly;
    logic        pump_en, vc_preset, lock, loss_of_lock, loss_of_ref;
    logic [4:0]  cmp_trim;
    logic [15:0] reg_rdata;

    pll_ctrl dut (.*);

    // Reference at 250 MHz, feedback slightly slower and offset
    always #2000 clk_ref = ~clk_ref;
    always #2010 fb_clk = ~fb_clk;

    // Ring states advance one step every reference edge
    always @(posedge clk_ref) begin
        case (state)
            3'b100:  state <= 3'b110;
            3'b110:  state <= 3'b010;
            3'b010:  state <= 3'b011;
            3'b011:  state <= 3'b001;
            3'b001:  state <= 3'b101;
            default: state <= 3'b100;
        endcase
        vc_high <= ~vc_high;
    end

    // Sweep the register port so every read-back is checked
    always @(negedge clk_ref)
        reg_addr <= reg_addr + 6'd1;

    logic [19:0] unknown_ports;
    int unknowns;
    int cycles;
    logic checking = 1'b0;

    function automatic logic has_unknown(input logic [15:0] value);
        return ^value === 1'bx;
    endfunction

    // Record every output that is X or Z while checking
    always @(negedge clk_ref or negedge fb_clk) begin
        if (checking) begin
            if (has_unknown({8'd0, icp}))         unknown_ports[0]  = 1'b1;
            if (has_unknown({8'd0, gain}))        unknown_ports[1]  = 1'b1;
            if (has_unknown({8'd0, offset}))      unknown_ports[2]  = 1'b1;
            if (has_unknown({12'd0, band}))       unknown_ports[3]  = 1'b1;
            if (has_unknown({13'd0, sel}))        unknown_ports[4]  = 1'b1;
            if (has_unknown({15'd0, fast_settle})) unknown_ports[5] = 1'b1;
            if (has_unknown({14'd0, zeta}))       unknown_ports[6]  = 1'b1;
            if (has_unknown({11'd0, dly}))        unknown_ports[7]  = 1'b1;
            if (has_unknown({15'd0, pump_en}))    unknown_ports[8]  = 1'b1;
            if (has_unknown({15'd0, vc_preset}))  unknown_ports[9]  = 1'b1;
            if (has_unknown({15'd0, lock}))       unknown_ports[10] = 1'b1;
            if (has_unknown({15'd0, loss_of_lock})) unknown_ports[11] = 1'b1;
            if (has_unknown({15'd0, loss_of_ref})) unknown_ports[12] = 1'b1;
            if (has_unknown({11'd0, cmp_trim}))   unknown_ports[13] = 1'b1;
            if (has_unknown(reg_rdata))           unknown_ports[14] = 1'b1;
        end
    end

    initial begin
        unknown_ports = '0;

        // Assert the reset between edges, check while it is held
        $display("reset_test: asserting reset");
        #3000 rst_n = 1'b0;
        #1000 checking = 1'b1;
        repeat (8) @(posedge clk_ref);

        // Release it away from both clock edges
        #1000 rst_n = 1'b1;
        $display("reset_test: reset released, checking %0d reference cycles", CYCLES_AFTER_RESET);
        for (cycles = 0; cycles < CYCLES_AFTER_RESET; cycles++) begin
            @(posedge clk_ref);
            if (cycles % 100 == 99)
                $display("reset_test: %0d cycles checked", cycles + 1);
        end

        unknowns = 0;
        for (int i = 0; i < 20; i++)
            unknowns += unknown_ports[i];
        if (unknowns != 0)
            $display("reset_test: unknown output ports (bit mask) %b", unknown_ports);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
