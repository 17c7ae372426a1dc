// Code loader for N steps

module pll_code_loader (
    input  logic        fb_clk,
    input  logic        rst_n,
    input  logic        request_toggle,
    input  logic        release_toggle,
    input  logic [2:0]  next_sel,
    input  logic [34:0] next_codes,
    output logic [2:0]  sel,
    output logic [34:0] codes,
    output logic        sel_override,
    output logic        code_override,
    output logic        fast_settle,
    output logic        acknowledge_toggle
);

    logic request_sync, request_last;
    logic release_sync, release_last;
    logic load_pending;
    logic [3:0] settle_count;

    pll_sync request_synchroniser (.clk(fb_clk), .rst_n(rst_n), .d(request_toggle), .q(request_sync));
    pll_sync release_synchroniser (.clk(fb_clk), .rst_n(rst_n), .d(release_toggle), .q(release_sync));

    assign fast_settle = settle_count != 4'd0;

    // Change sel first, then load the codes at the next fb edge, which is the
    // terminal count at which the counter takes the new ratio.
    always_ff @(posedge fb_clk or negedge rst_n) begin
        if (!rst_n) begin
            request_last       <= 1'b0;
            release_last       <= 1'b0;
            load_pending       <= 1'b0;
            sel                <= '0;
            codes              <= '0;
            sel_override       <= 1'b0;
            code_override      <= 1'b0;
            settle_count       <= '0;
            acknowledge_toggle <= 1'b0;
        end else begin
            request_last <= request_sync;
            release_last <= release_sync;

            if (settle_count != 4'd0)
                settle_count <= settle_count - 4'd1;

            if (request_sync != request_last) begin
                sel          <= next_sel;
                sel_override <= 1'b1;
                load_pending <= 1'b1;
            end else if (load_pending) begin
                codes              <= next_codes;
                code_override      <= 1'b1;
                load_pending       <= 1'b0;
                settle_count       <= 4'd13;
                acknowledge_toggle <= ~acknowledge_toggle;
            end else if (release_sync != release_last) begin
                sel_override  <= 1'b0;
                code_override <= 1'b0;
            end
        end
    end

endmodule
