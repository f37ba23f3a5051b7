kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {vref = 0.5, vcm = 0.6, ripple = 0.05, rsupply = 1.0, lsupply = 1e-9, rsource = 50.0}

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"
cap = "wcs"
params = {vref = 0.5, vcm = 0.6, ripple = 0.05, rsupply = 1.0, lsupply = 1e-9, rsource = 50.0}

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.08
temp = 125
res = "bcs"
cap = "bcs"
params = {vref = 0.5, vcm = 0.6, ripple = 0.05, rsupply = 1.0, lsupply = 1e-9, rsource = 50.0}

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.32
temp = 125
res = "bcs"
cap = "bcs"
params = {vref = 0.5, vcm = 0.6, ripple = 0.05, rsupply = 1.0, lsupply = 1e-9, rsource = 50.0}

[[spec]]
name = "sndr"
figure = "model.sndr_db"
min = 60
unit = "dB"
about = "SNDR at -6 dBFS"

[[spec]]
name = "sndr_stretch"
figure = "model.sndr_db"
min = 64
unit = "dB"
stretch = true
about = "SNDR stretch goal"

[[spec]]
name = "psrr"
figure = "psrr.psrr_db"
min = 46
unit = "dB"
samples = 3
corners = ["tt", "slow_hot"]
reason = "two corners keep the case short"
about = "supply ripple rejection"

[[spec]]
name = "cmfb_pm"
figure = "cmfb.pm_deg"
min = 45
unit = "deg"
about = "common-mode loop phase margin of each op-amp"

[[spec]]
name = "quantizer_delay"
figure = "quantizer.delay_ns"
max = 2
unit = "ns"
about = "clock edge to SR latch output"

[[spec]]
name = "convert_corners"
figure = "modulator.density"
min = 0.63
max = 0.67
about = "ones density at 0.3 FS"

[[spec]]
name = "model_agreement"
figure = "modulator.density_error"
max = 0.02
about = "ones density, model against transistors"

[[spec]]
name = "bias_startup"
figure = "startup.settle_us"
max = 2
unit = "us"
at = {ramp = ["1u", "10u"]}
about = "bias start-up"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "RTL"
about = "self-checking bench failures"
