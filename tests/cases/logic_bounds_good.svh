// Bound table with distinct values, written for the converter test
localparam logic [7:0] BOUND_ICP16_MIN [4][4] = '{'{8'd1, 8'd2, 8'd3, 8'd4}, '{8'd5, 8'd6, 8'd7, 8'd8},
                                                  '{8'd9, 8'd10, 8'd11, 8'd12}, '{8'd13, 8'd14, 8'd15, 8'd16}};
localparam logic [7:0] BOUND_ICP16_MAX [4][4] = '{'{8'hf0, 8'hf1, 8'hf2, 8'hf3}, '{8'hf4, 8'hf5, 8'hf6, 8'hf7},
                                                  '{8'hf8, 8'hf9, 8'hfa, 8'hfb}, '{8'hfc, 8'hfd, 8'hfe, 8'hff}};
localparam logic [7:0] BOUND_GAIN_MIN [4][4] = '{'{20, 21, 22, 23}, '{24, 25, 26, 27}, '{28, 29, 30, 31}, '{32, 33, 34, 35}};
localparam logic [7:0] BOUND_GAIN_MAX [4][4] = '{'{8'd200, 8'd201, 8'd202, 8'd203}, '{8'd204, 8'd205, 8'd206, 8'd207},
                                                 '{8'd208, 8'd209, 8'd210, 8'd211}, '{8'd212, 8'd213, 8'd214, 8'd215}};
localparam logic [7:0] PUMP_SCALE [4] = '{8'd130, 8'h87, 131, 8'd129};
localparam logic [7:0] SEARCH_STEP_ICP16 = 8'd3;
localparam logic [7:0] SEARCH_STEP_GAIN = 8'h11;
