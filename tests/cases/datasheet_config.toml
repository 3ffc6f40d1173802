# A configuration for the datasheet tests: the included rows and one of its own

include = "tests/cases/datasheet_limits.toml"

[[spec]]
name = "overlap"
about = "Overlap of PhiT and PhiD"
figure = "outputs.overlap_ps"
max = 0
unit = "ps"
