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

    logic ref_meta, ref_sync;
    logic armed_sync;
    logic release_sync, release_last;
    logic reference_seen;

    pll_sync armed_synchroniser (.clk(fb_clk), .rst_n(rst_n), .d(armed), .q(armed_sync));
    pll_sync release_synchroniser (.clk(fb_clk), .rst_n(rst_n), .d(release_toggle), .q(release_sync));

    // Reference edge in the last fb period. This reads the first synchroniser
    // stage on purpose, to clear the pump within three fb edges. It can only
    // matter when slip_fb is high, that is when fb is already a whole cycle
    // ahead, and a wrong flag is released after 16 reference edges.
    assign reference_seen = ref_meta != ref_sync;

    // A slip_fb with no reference edge behind it means two fb edges in a row
    // with the reference gone. The flag acts on the same fb edge, so the pump
    // is off within three fb edges of the first missing reference edge.
    always_ff @(posedge fb_clk or negedge rst_n) begin
        if (!rst_n) begin
            ref_meta     <= 1'b0;
            ref_sync     <= 1'b0;
            release_last <= 1'b0;
            loss_of_ref  <= 1'b0;
        end else begin
            ref_meta     <= ref_toggle;
            ref_sync     <= ref_meta;
            release_last <= release_sync;
            if (release_sync != release_last)
                loss_of_ref <= 1'b0;
            else if (armed_sync && slip_fb && !reference_seen)
                loss_of_ref <= 1'b1;
        end
    end

endmodule
