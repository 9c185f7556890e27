# Short study of the front of stage4 for the tests: two parameters, three mismatch samples.
config = "signoff/stage4.toml"
seed = 26
trials = 2
objectives = ["supply_current", "noise"]
samples = 3
sampled = ["op"]
sample_seed = 26
budget_na = 300

[margin]
supply_current = 20
supply_current_mismatch = 10
gain = 0.02
gain_mismatch = 0.02
bandwidth = 2.0
phase_margin = 5.0
thd = 0.3
offset = 5.0
out_settling = 0.5
gp_settling = 0.5
gn_settling = 0.5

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
