// Bound table cut off after its first line, which the mismatch bench must refuse
localparam logic [7:0] BOUND_ICP16_MIN [4][4] = '{'{8'd255, 8'd100, 8'd255, 8'd255}, '{8'd255, 8'd255, 8'd255, 8'd255}, '{8'd255, 8'd255, 8'd255, 8'd124}, '{8'd255, 8'd255, 8'd255, 8'd255}};
