# Rows and corners for the datasheet tests, shaped like a locked limits file

kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = 85

[[spec]]
name = "ring_top"
about = "Ring, highest frequency"
figure = "frequency.fmax_mhz"
min = 960
unit = "MHz"

[[spec]]
name = "edge"
about = "10-90% edge into the load"
figure = "outputs.edge_max_ps"
max = 250
unit = "ps"

[[spec]]
name = "model_frequency"
about = "Model frequency against the transistors"
figure = "frequency.model_error_pct"
max = 5
unit = "%"

[[spec]]
name = "jitter"
about = "Period jitter at 350 MHz"
figure = "frequency.period_jitter_ps"
max = 2
unit = "ps"
stretch = true
