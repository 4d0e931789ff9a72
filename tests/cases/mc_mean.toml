# mc_mean: a mismatch row with a yield statistic
[[spec]]
name = "start_yield"
figure = "startup.ipair_dev_pct"
max = 5
samples = 30
statistic = "mean"
