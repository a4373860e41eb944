include = "datasheet/limits.toml"

[[spec]]
name = "drop_high"
figure = "b.drop"
max = 5
unit = "mV"
samples = 3

[[spec]]
name = "absent"
figure = "b.none"
max = 1
unit = "V"

[[spec]]
name = "gain_stretch"
figure = "b.gain"
min = 3.0
unit = "ratio"
stretch = true

[[spec]]
name = "loop_margin"
figure = "track.pm_deg"
min = 45
unit = "deg"
