// Feedback frequency counter

module pll_freq_counter (
    input  logic       fb_clk,
    input  logic       rst_n,
    input  logic       window_open,
    output logic [9:0] count,
    output logic       done_toggle
);

    logic open_sync;
    logic open_last;

    pll_sync open_synchroniser (.clk(fb_clk), .rst_n(rst_n), .d(window_open), .q(open_sync));

    // Count fb edges while the reference domain holds the window open
    always_ff @(posedge fb_clk or negedge rst_n) begin
        if (!rst_n) begin
            open_last   <= 1'b0;
            count       <= '0;
            done_toggle <= 1'b0;
        end else begin
            open_last <= open_sync;
            if (open_sync && !open_last)
                count <= 10'd1;
            else if (open_sync && count != 10'h3ff)
                count <= count + 10'd1;

            // The count stays still once the window closes, so the reference
            // domain may read it after the toggle is synchronised.
            if (!open_sync && open_last)
                done_toggle <= ~done_toggle;
        end
    end

endmodule
