# a limits file with a line that is not TOML
[[spec]]
name = "dose_stinv_1_hysteresis"
cell = "dose_stinv_1"
figure = "dose_stinv_1.hysteresis_pct"
min = 10
this line has no equals sign
