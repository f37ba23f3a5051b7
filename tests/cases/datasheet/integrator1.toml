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
name = "time_constant"
figure = "rc.tau_ratio"
min = 0.96
max = 1.04
about = "integrator time constant against nominal"
