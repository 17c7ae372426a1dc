* An element of a kind the check does not read
Vdd vdd 0 {vdd}
Qbipolar c b e model
.end
