[[spec]]
name = "error"
figure = "trim.error_max_degc"
max = 2.5
unit = "C"

[[spec]]
name = "error_stretch"
figure = "trim.error_max_degc"
max = 1.5
unit = "C"
stretch = true

[[spec]]
name = "model_error"
figure = "model.error_max_degc"
max = 2.5
unit = "C"

[[spec]]
name = "rise"
figure = "resolution.min_rise_counts"
min = 1
unit = "counts"

[[spec]]
name = "wakeup"
figure = "wakeup.settle_us"
max = 10
unit = "us"
