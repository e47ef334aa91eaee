kind = "models"
kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = { vcm = 0.55, vrefp = 0.80, vrefn = 0.30, ibias = 10e-6 }

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -40
cap = "wcs"
params = { vcm = 0.55, vrefp = 0.80, vrefn = 0.30, ibias = 10e-6 }

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.32
temp = 85
cap = "bcs"
params = { vcm = 0.55, vrefp = 0.80, vrefn = 0.30, ibias = 10e-6 }

[[spec]]
name = "ota1_gain"
figure = "integ1_gain.gain_db"
min = 55
unit = "dB"
about = "First-stage OTA DC gain"

[[spec]]
name = "comp_resolve"
figure = "comp_resolve.resolve_ns"
max = 5
unit = "ns"
about = "Comparator resolves a 5 mV input"

[[spec]]
name = "sndr"
figure = "model.sndr_db"
min = 60
unit = "dB"
about = "SNDR at -6 dBFS, from the model"

[[spec]]
name = "sndr_m3_stretch"
figure = "model.sndr_m3_db"
min = 68
unit = "dB"
corners = ["tt"]
stretch = true
reason = "typical only"
about = "SNDR at -3 dBFS, from the model, typical"

[[spec]]
name = "logic_bench"
figure = "logic_tb.failures"
max = 0
unit = "count"
corners = ["tt"]
reason = "logic"
about = "Logic bench failures"
