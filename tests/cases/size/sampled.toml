# a limits file with a nominal row, a row at one corner and a row over mismatch samples
[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 1.60
temp = 125

[[spec]]
name = "dose_stinv_1_snm"
cell = "dose_stinv_1"
figure = "dose_stinv_1.snm_pct"
min = 45

[[spec]]
name = "dose_stinv_1_hysteresis"
cell = "dose_stinv_1"
figure = "dose_stinv_1.hysteresis_pct"
min = 10
corners = ["ss"]
reason = "one corner"

[[spec]]
name = "dose_stinv_1_hysteresis_3sigma"
cell = "dose_stinv_1"
figure = "dose_stinv_1.hysteresis_pct"
min = 10
samples = 30
statistic = "3sigma"
corners = ["ss"]
reason = "one corner"
