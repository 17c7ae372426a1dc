// Loss-of-reference detector

module pll_ref_monitor (
    input  logic fb_clk,
    input  logic rst_n,
    input  logic ref_toggle,
    input  logic slip_fb,
    input  logic armed,
    input  logic release_toggle,
    output logic loss_of_ref
);

    logic ref_sync, ref_last;
    logic armed_sync;
    logic release_sync, release_last;
    logic slip_last;
    logic reference_seen;

    pll_sync reference_synchroniser (.clk(fb_clk), .rst_n(rst_n), .d(ref_toggle), .q(ref_sync));
    pll_sync armed_synchroniser (.clk(fb_clk), .rst_n(rst_n), .d(armed), .q(armed_sync));
    pll_sync release_synchroniser (.clk(fb_clk), .rst_n(rst_n), .d(release_toggle), .q(release_sync));

    // A reference edge in the fb period two to three edges back, after both
    // synchroniser stages. Two slips in a row cover the last two periods and
    // this one the period before, so a running reference sets no flag unless
    // fb runs at three times its rate.
    assign reference_seen = ref_sync != ref_last;

    // The flag acts on the second slip's own edge, the fourth fb edge after
    // the last reference edge, or the fifth when that reference edge met the
    // first stage in its aperture.
    always_ff @(posedge fb_clk or negedge rst_n) begin
        if (!rst_n) begin
            ref_last     <= 1'b0;
            slip_last    <= 1'b0;
            release_last <= 1'b0;
            loss_of_ref  <= 1'b0;
        end else begin
            ref_last     <= ref_sync;
            slip_last    <= slip_fb;
            release_last <= release_sync;
            if (release_sync != release_last)
                loss_of_ref <= 1'b0;
            else if (armed_sync && slip_fb && slip_last && !reference_seen)
                loss_of_ref <= 1'b1;
        end
    end

endmodule
