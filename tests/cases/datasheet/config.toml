include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "ota1_gain_hot"
figure = "integ1_gain.gain_db"
min = 55
unit = "dB"
corners = ["ss_cold", "ff_hot"]
at = {temp = [85, -40], vdd = 1.08}
reason = "headroom"
about = "OTA1 gain, hot and cold at low supply"

[[spec]]
name = "ota1_gain_mismatch"
figure = "integ1_gain.gain_db"
min = 55
unit = "dB"
corners = ["ss_cold"]
samples = 4
reason = "short"
about = "OTA1 gain in each of 4 mismatch samples"

[[spec]]
name = "step_edge"
figure = "integ1_settle.step_edge_mv"
min = 291
max = 309
unit = "mV"
about = "Stage-1 step, nominally 300 mV"
