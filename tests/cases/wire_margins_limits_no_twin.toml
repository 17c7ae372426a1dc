# Wire-margin test limits
kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = {wire_scale = 1.0}

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 125
params = {wire_scale = 1.0}

[[spec]]
name = "level"
figure = "probe.level_ghz"
min = 4.0
unit = "GHz"

[[spec]]
name = "duty"
figure = "duty.duty_min_pct"
min = 48
unit = "%"

[[spec]]
name = "level_wires2x"
figure = "probe.level_ghz"
min = 4.0
unit = "GHz"
stretch = true
at = {wire_scale = 2.0}

[[spec]]
name = "offset_wires2x"
figure = "mismatch.spe_max_ps"
max = 20
unit = "ps"
stretch = true
at = {wire_scale = 2.0}

[[spec]]
name = "duty_wires2x"
figure = "duty.duty_min_pct"
min = 48
unit = "%"
stretch = true
at = {wire_scale = 2.0}
