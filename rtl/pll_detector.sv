// Jitter detector decode and difference

module pll_detector (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] state,
    input  logic [5:0] lag,
    input  logic       flush,
    output logic [2:0] magnitude,
    output logic       valid,
    output logic [2:0] decoded
);

    localparam int DEPTH = 32;
    localparam logic [2:0] INVALID = 3'd7;

    logic [2:0] history [DEPTH];
    logic [5:0] filled;
    logic [5:0] lag_used;
    logic [2:0] past;
    logic [2:0] forward;
    logic signed [3:0] difference;

    // Decode the six ring states
    always_comb begin
        case (state)
            3'b100:  decoded = 3'd0;
            3'b110:  decoded = 3'd1;
            3'b010:  decoded = 3'd2;
            3'b011:  decoded = 3'd3;
            3'b001:  decoded = 3'd4;
            3'b101:  decoded = 3'd5;
            default: decoded = INVALID;
        endcase
    end

    assign lag_used = (lag == 6'd0) ? 6'd1 : (lag > 6'd32) ? 6'd32 : lag;
    assign past = history[lag_used[4:0] - 5'd1];

    // Take the difference modulo six, then the smaller way round (-2 to 3)
    always_comb begin
        forward = (decoded >= past) ? decoded - past : decoded + 3'd6 - past;
        if (forward >= 3'd4)
            difference = $signed({1'b0, forward}) - 4'sd6;
        else
            difference = $signed({1'b0, forward});
        magnitude = (difference < 0) ? 3'(-difference) : 3'(difference);
    end

    assign valid = filled >= lag_used && decoded != INVALID && past != INVALID;

    // Shift in each decoded state
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int i = 0; i < DEPTH; i++)
                history[i] <= INVALID;
            filled <= '0;
        end else begin
            history[0] <= decoded;
            for (int i = 1; i < DEPTH; i++)
                history[i] <= history[i - 1];
            if (flush)
                filled <= '0;
            else if (filled != 6'd63)
                filled <= filled + 6'd1;
        end
    end

endmodule
