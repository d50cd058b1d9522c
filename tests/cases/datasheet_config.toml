include = "tests/cases/datasheet_limits.toml"

[[corner]]
name = "fast"
process = "ff"
vdd = 1.98
temp = 70

[[cell]]
name = "pyro_atten"
layout = "build/gds/pyro_atten.gds"

[[spec]]
name = "transimpedance_mismatch"
figure = "ac.z10_mohm"
min = 2.5
max = 6.5
samples = 3
corners = ["tt", "slow", "fast"]
unit = "MOhm"
about = "10 Hz transimpedance in every mismatch sample"

[[spec]]
name = "transimpedance_spread"
figure = "ac.z10_mohm"
statistic = "sigma/mean"
max = 0.04
samples = 3
corners = ["tt"]
about = "spread of the 10 Hz transimpedance"

[[spec]]
name = "supply_current"
figure = "supply.idd_ua"
max = 1.1
corners = ["tt"]
reason = "the specification states the quiescent current at typical only"
unit = "uA"
about = "quiescent supply current"

[[spec]]
name = "supply_current_low"
figure = "supply.idd_ua"
max = 0.6
corners = ["tt"]
reason = "the specification states the quiescent current at typical only"
stretch = true
unit = "uA"
about = "quiescent supply current"

[[spec]]
name = "pad_floor"
figure = "isolation.pad_min_v"
min = -0.1
unit = "V"
about = "least sensor pad level"

[[spec]]
name = "cold_settling"
figure = "startup.settle_ms"
max = 50.0
corners = ["slow"]
reason = "only the slow corner starts late enough to matter"
unit = "ms"
about = "start-up at the slow corner"
