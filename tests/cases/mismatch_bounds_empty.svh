// Bound table whose every set is empty (MIN above MAX), which the mismatch bench must refuse
localparam logic [7:0] BOUND_ICP16_MIN [4][4] = '{'{8'd255, 8'd255, 8'd255, 8'd255}, '{8'd255, 8'd255, 8'd255, 8'd255}, '{8'd255, 8'd255, 8'd255, 8'd255}, '{8'd255, 8'd255, 8'd255, 8'd255}};
localparam logic [7:0] BOUND_ICP16_MAX [4][4] = '{'{8'd0, 8'd0, 8'd0, 8'd0}, '{8'd0, 8'd0, 8'd0, 8'd0}, '{8'd0, 8'd0, 8'd0, 8'd0}, '{8'd0, 8'd0, 8'd0, 8'd0}};
localparam logic [7:0] BOUND_GAIN_MIN [4][4] = '{'{8'd255, 8'd255, 8'd255, 8'd255}, '{8'd255, 8'd255, 8'd255, 8'd255}, '{8'd255, 8'd255, 8'd255, 8'd255}, '{8'd255, 8'd255, 8'd255, 8'd255}};
localparam logic [7:0] BOUND_GAIN_MAX [4][4] = '{'{8'd0, 8'd0, 8'd0, 8'd0}, '{8'd0, 8'd0, 8'd0, 8'd0}, '{8'd0, 8'd0, 8'd0, 8'd0}, '{8'd0, 8'd0, 8'd0, 8'd0}};
localparam logic [7:0] PUMP_SCALE [4] = '{8'd126, 8'd129, 8'd128, 8'd127};
localparam logic [7:0] SEARCH_STEP_ICP16 = 8'd1;
localparam logic [7:0] SEARCH_STEP_GAIN = 8'd23;
