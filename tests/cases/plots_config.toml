include = "tests/cases/plots_limits.toml"

[[spec]]
name = "settle"
figure = "pair_offset.settle_worst_us"
max = 20
unit = "us"

[[spec]]
name = "spread"
figure = "mismatch.iptat_ua"
samples = 30
statistic = "sigma/mean"
max = 0.02

[[spec]]
name = "shift"
figure = "supply.shift_degc"
max = 1.0
unit = "C"
