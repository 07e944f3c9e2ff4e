kind = "models"
[[spec]]
name = "access"
figure = "read_access.t_access_fast_ns"
max = 3.0

[[spec]]
name = "margin"
figure = "checkerboard.write_margin_ps"
min = 0

[[spec]]
name = "model_leak"
figure = "model.parked_ua"
max = 5.0

[[spec]]
name = "spread"
figure = "read_access.t_access_fast_ns"
max = 0.06666
stretch = true
