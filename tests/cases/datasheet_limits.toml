kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.62
temp = -40

[[corner]]
name = "ff"
process = "ff"
vdd = 1.98
temp = 85

[[spec]]
name = "threshold_on"
figure = "threshold.on_pct"
min = 10
max = 35
unit = "%"
about = "ON contrast threshold, noise-free, every corner"

[[spec]]
name = "latency"
figure = "latency.on_us"
max = 20
unit = "us"
about = "latency from a 1 nA to 2 nA light step to the ON request"

[[spec]]
name = "power"
figure = "power.static_nw"
max = 250
unit = "nW"
corners = ["tt"]
reason = "the specification sets the static power at the typical corner only"
about = "static pixel power at 100 pA, typical corner"

[[spec]]
name = "threshold_sigma_on"
figure = "threshold.on_pct"
samples = 30
statistic = "sigma"
max = 5
unit = "%"
about = "ON threshold mismatch sigma"

[[spec]]
name = "model_latency_low"
figure = "model.error_low_pct"
max = 20
unit = "%"
about = "model latency against the transistors, 100 pA to 200 pA step"
