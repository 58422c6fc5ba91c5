# A made-up configuration for tests/test_datasheet.py: three corners, a row met, a row missed and a row pending
kind = "models"
kit = "sky130"

[[cell]]
name = "cobias_core"
layout = "build/layout/cobias_core.gds"
parasitics = "c"

[[corner]]
name = "tt"
process = "tt"
vdd = 5.0
temp = 27
params = {vddl = 1.8}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 4.5
temp = 0
res = "high"
cap = "high"
params = {vddl = 1.62}

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 5.5
temp = 85
res = "low"
cap = "low"
params = {vddl = 1.98}

[[bench]]
name = "trim"
command = "python3 -m cobias.trim"
cell = ["cobias_core", "cobias_dac", "cobias_ls"]

[[bench]]
name = "ls_switch"
deck = "benches/blocks/ls_switch.sp"

[[bench]]
name = "power"
deck = "benches/power.sp"

[[spec]]
name = "trim_error"
figure = "trim.error_mv"
min = -2.0
max = 2.0
unit = "mV"
about = "Sensor drop after trim less 420 mV"

[[spec]]
name = "overhead_power"
figure = "power.overhead_mw"
max = 2.7
unit = "mW"
corners = ["tt"]
reason = "stated at typical only"
about = "Overhead power"

[[spec]]
name = "ls_gate_source"
figure = "ls_switch.ls_vgs_max_v"
max = 5.5
unit = "V"
about = "Largest gate-source in the level shifter"

[[spec]]
name = "model_noise"
figure = "model.noise_error_pct"
min = -15
max = 15
unit = "%"
about = "Model noise against transistors"
