# Short study of stage4 for the tests: three parameters, three mismatch samples, a small start.
config = "signoff/stage4.toml"
seed = 4
trials = 2
objective = "supply_current"
samples = 3
sampled = ["op"]

[start]
candidates = 30
least_crossover_khz = 15.0
least_drop_ut = 4.0
least_pair_area_um2 = 2.0
least_fhp_hz = 8.0
greatest_fhp_hz = 20.0

[[parameter]]
field = "bias.reference_na"
low = 8.0
high = 30.0
step = 1.0

[[parameter]]
field = "device.tail.w"
low = 0.5
high = 8.0
step = 0.005

[[parameter]]
field = "device.pair.w"
low = 0.5
high = 5.0
step = 0.005
