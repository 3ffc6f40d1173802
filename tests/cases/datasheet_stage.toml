# The output stage's configuration for the datasheet tests

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "skew"
about = "Complement skew, output stage alone"
figure = "stage.skew_max_ps"
max = 40
unit = "ps"
