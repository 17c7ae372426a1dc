# Tile gate skew outside the loop

The corrector senses its own output, so that a closed gate does not wind the loop up. The tile gate behind it then adds its own rise-fall skew, which the loop cannot see. Without mismatch the corrector's output sat at 50.2 % and the tile at 50.6 % from a 45 % input at tt and 4 GHz, and at 50.4 % at 2 GHz (first duty-tt run, nominal runs, and the development deck duty-dev/cin).

Fix. A 2.2 MOhm resistor pulls avg_c down by 1.8 %, so the loop settles about 0.45 % below 50 % at out. The gate's skew is close to 1 ps, so the trim centres 4 GHz and leaves 2 GHz a little below 50 %. Because the trim is a ratio of resistors, it does not move with temperature or supply.
