include = "tests/cases/datasheet_limits.toml"

[library]
cells = ["differencer", "pixel"]
schematic = "cells/{cell}.sp"

[[cell]]
name = "pixel"
layout = "build/layout/pixel.gds"

[[bench]]
name = "threshold"
deck = "benches/threshold.sp"

[[spec]]
name = "latch_set"
figure = "threshold.set_errors"
max = 0
samples = 3
corners = ["tt", "ss", "ff"]
about = "firing trials whose request falls before the window ends"

[[spec]]
name = "handshake_min_hold"
figure = "handshake.on_release_us"
min = 12
unit = "us"
about = "ack held after a request falls"

[[spec]]
name = "differencer_stability"
figure = "differencer_step.overshoot_pct"
max = 20
unit = "%"
stretch = true
about = "differencer overshoot for a small input step"
