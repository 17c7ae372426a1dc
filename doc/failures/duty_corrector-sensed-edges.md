# Sensed complement shaped by the skew stage

The sensed complement c was at first one inverter after the skew stage. The slope of its input changes with vc, and the shape of c's edges with it, so the averages of out and c no longer stood for the same edge times. The loop settled at 50.45 % from a 45 % input and 49.9 % from 55 %, and at ss and 2 GHz at 50.5 % and 49.5 % (runs duty-dev/z45, z55, z45ss and z55ss).

Fix. Two inverters restore the edges between the skew stage and c, and the skew stage takes the input directly, so the path keeps its polarity. The gap between the two inputs fell to about 0.1 % (runs duty-dev/q45 and q55).
