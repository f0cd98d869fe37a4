include = "tests/cases/caparray_mim16.toml"

# kit::mim_ratio_sigma 6 6 16 gives 0.0270 %. the limit is wide because the row only
# carries the sampled sigma into the values file
[[spec]]
name = "ratio_sigma"
figure = "caparray.ratio_pct"
max = 1
unit = "%"
samples = 40
statistic = "sigma"
