include = "signoff/stage.limits.toml"

[[spec]]
name = "phase_gaps"
figure = "ramp.min_gap_ns"
min = 0.8
unit = "ns"
