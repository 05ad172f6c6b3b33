# Datasheet rows, known answers

[[spec]]
name = "gain_ratio"
figure = "osc.kvco_ratio"
max = 1.6
unit = ""
about = "Oscillator gain ratio"

[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 1.5
unit = "ps"
about = "Integrated jitter"

[[spec]]
name = "reference_spur"
figure = "model.spur_dbc"
max = -45
unit = "dBc"
about = "Reference spur"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 36
unit = "mW"
corners = ["typ"]
reason = "power is specified at the typical corner"
about = "Supply power in lock"

[[spec]]
name = "lock_corners"
figure = "loop.lock_error_ps"
max = 40
unit = "ps"
about = "Phase error in lock"

[[spec]]
name = "start_cold"
figure = "start.amplitude_v"
min = 0.4
unit = "V"
corners = ["slow"]
at = {temp = -40}
reason = "least overdrive at slow process and -40 C"
about = "Start-up amplitude"

[[spec]]
name = "static_phase"
figure = "pump.static_phase_ps"
min = -40
max = 40
unit = "ps"
samples = 30
statistic = "3sigma"
about = "Static phase under mismatch"
