# results test configuration: two limits, a range and a stretch row
include = "tests/cases/results/macro.limits.toml"

[[spec]]
name   = "leak"
figure = "powerdown.idd_na"
max    = 500
unit   = "nA"
