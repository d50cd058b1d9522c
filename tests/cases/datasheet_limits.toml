kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.62
temp = 0

[[spec]]
name = "transimpedance"
figure = "ac.z10_mohm"
min = 2.5
max = 6.5
unit = "MOhm"
about = "sensor current to buffer output at 10 Hz"

[[spec]]
name = "output_offset"
figure = "offset.dev_mv"
max = 60.0
samples = 3
corners = ["tt", "slow"]
unit = "mV"
about = "untrimmed output quiescent level"

[[spec]]
name = "unity_phase_margin"
figure = "stability.pm_unity_deg"
min = 45.0
samples = 3
unit = "deg"
about = "OTA at unity feedback"

[[spec]]
name = "model_agreement"
figure = "model.z10_error_pct"
max = 5.0
unit = "%"
about = "behavioural model against the transistors"
