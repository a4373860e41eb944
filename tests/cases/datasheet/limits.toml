[[spec]]
name = "gain_low"
figure = "b.gain"
min = 2.0
unit = "ratio"
