kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.08
temp = -40

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.32
temp = 125

[[spec]]
name = "quantizer_clock_to_d"
figure = "quantizer_alone.clock_to_d_ns"
max = 5
unit = "ns"
about = "clock edge to d"
