// Bound table with two non-empty sets, the rest empty, for the mismatch code list
// Set [0][1]: icp16 100 to 240, lowest at N = 8 is (100 * 112 + 64) >> 7 = 88
// Set [2][3]: icp16 124 to 200, lowest at N = 8 is (124 * 112 + 64) >> 7 = 109
localparam logic [7:0] BOUND_ICP16_MIN [4][4] = '{'{8'd255, 8'd100, 8'd255, 8'd255}, '{8'd255, 8'd255, 8'd255, 8'd255}, '{8'd255, 8'd255, 8'd255, 8'd124}, '{8'd255, 8'd255, 8'd255, 8'd255}};
localparam logic [7:0] BOUND_ICP16_MAX [4][4] = '{'{8'd0, 8'd240, 8'd0, 8'd0}, '{8'd0, 8'd0, 8'd0, 8'd0}, '{8'd0, 8'd0, 8'd0, 8'd200}, '{8'd0, 8'd0, 8'd0, 8'd0}};
localparam logic [7:0] BOUND_GAIN_MIN [4][4] = '{'{8'd255, 8'd40, 8'd255, 8'd255}, '{8'd255, 8'd255, 8'd255, 8'd255}, '{8'd255, 8'd255, 8'd255, 8'd60}, '{8'd255, 8'd255, 8'd255, 8'd255}};
localparam logic [7:0] BOUND_GAIN_MAX [4][4] = '{'{8'd0, 8'd90, 8'd0, 8'd0}, '{8'd0, 8'd0, 8'd0, 8'd0}, '{8'd0, 8'd0, 8'd0, 8'd70}, '{8'd0, 8'd0, 8'd0, 8'd0}};
localparam logic [7:0] PUMP_SCALE [4] = '{8'd112, 8'd120, 8'd124, 8'd126};
localparam logic [7:0] SEARCH_STEP_ICP16 = 8'd8;
localparam logic [7:0] SEARCH_STEP_GAIN = 8'd4;
