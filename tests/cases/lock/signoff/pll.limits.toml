# Rows of a test project's limits file
kind = "models"

[[spec]]
name = "settled_vs_pump"
figure = "loop.settled_vs_pump_ps"
min = -5
max = 5
about = "Loop's settled phase minus the pump bench's zero at the N = 25 lock point"

[[spec]]
name = "power_quadrature"
figure = "loop.power_quad_mw"
max = 36
about = "Supply power in lock at 6.25 GHz with the quadrature output on, buffer included"

[[spec]]
name = "quadrature_swing"
figure = "quad.swing_pct"
min = 90
about = "Smallest peak-to-peak swing of the four phases into their loads, as a share of the supply"
