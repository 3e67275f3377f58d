[[spec]]
name = "vout_low"
figure = "dc.vout_min_v"
min = 0.970
max = 1.030
unit = "V"

[[spec]]
name = "line_drop"
figure = "line.drop_mv"
max = 10
unit = "mV"

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 45
unit = "deg"

[[spec]]
name = "model_wake"
figure = "model.wake_error_pct"
max = 15
unit = "%"
