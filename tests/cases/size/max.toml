# a limits file with a row that sets a maximum
[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 25

[[spec]]
name = "dose_stinv_1_hysteresis"
cell = "dose_stinv_1"
figure = "dose_stinv_1.hysteresis_pct"
min = 10
max = 40
