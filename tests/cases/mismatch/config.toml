include = "tests/cases/mismatch/limits.toml"

[[spec]]
name = "settling"
figure = "startup.cm_error_mv"
max = 10

[[spec]]
name = "only_hot"
figure = "ac.gain_db"
min = 70
corners = ["slow_hot"]
