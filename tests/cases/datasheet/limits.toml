# Limits of the rows that the datasheet plots draw, for tests/test_datasheet_plots.py

kind = "models"
kit  = "sky130"

[[spec]]
name   = "zc_corners"
figure = "zc.error_deg"
min    = -8
max    = 8

[[spec]]
name   = "bank_q"
figure = "bank.q_min"
min    = 10
