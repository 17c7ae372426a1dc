# Spec table test limits
[[spec]]
name = "overlap"
figure = "ring.overlap_min_pct"
min = 10
unit = "%"

[[spec]]
name = "reset_pulse"
figure = "pfd.reset_ps"
min = 30
max = 50
unit = "ps"

[[spec]]
name = "violations"
figure = "flow.route_violations"
max = 0
unit = "count"
corners = ["tt"]
reason = "one flow"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = {wire_scale = 1.0}
