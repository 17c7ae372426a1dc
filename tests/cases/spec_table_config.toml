# Spec table test configuration
[[spec]]
name = "margin"
figure = "model.pm_min_deg"
min = 45
unit = "deg"
stretch = true
at = {wire_scale = 2.0}
