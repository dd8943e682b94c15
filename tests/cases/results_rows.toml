# rows for tests/test_results_table.py, in the configuration's form
[[spec]]
name = "band_low"
figure = "ring.fmin_ghz"
max = 0.78
unit = "GHz"
about = "Lowest band"

[[spec]]
name = "pump_zero"
figure = "pump.pump_zero_ps"
min = -2.5
max = 2.5
unit = "ps"
about = "Pump's zero"

[[spec]]
name = "lock_cycles"
figure = "loop.cycle_errors"
max = 0
about = "Transistor run"

[[spec]]
name = "divider_power"
figure = "divider.power_mw"
max = 3
unit = "mW"
about = "Divider power"

[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 15
unit = "ps"
about = "Jitter"

[[spec]]
name = "jitter_stretch"
figure = "model.jitter_ps"
max = 12
stretch = true
unit = "ps"
about = "Stretch: jitter"

[[spec]]
name = "sens_bare"
figure = "ring_monitor.bare_sens_pct"
stretch = true
unit = "%/%"
about = "Bypassed"

[[spec]]
name = "sens_mismatch"
figure = "ring_monitor.sens_pct"
max = 0.25
samples = 5
corners = ["tt"]
reason = "a short fixed-seed mismatch run"
unit = "%/%"
about = "With mismatch"
