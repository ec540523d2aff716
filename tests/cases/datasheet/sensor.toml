# A small sensor configuration for the datasheet tests, with a made-up run in run/
include = ["tests/cases/datasheet/sensor.limits.toml", "tests/cases/datasheet/psrr.toml"]

[[bench]]
name = "temp"
deck = "benches/temp.sp"

[[bench]]
name = "loop_force"
deck = "benches/loop_force.sp"

[[bench]]
name = "mismatch"
deck = "benches/mismatch.sp"

[[spec]]
name = "mismatch_trimmed"
figure = "model.trimmed_error_c"
min = -3.0
max = 3.0
unit = "C"
about = "worst error after trim; transistors"
samples = 3
