kind = "models"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 60
about = "Gain"

[[spec]]
name = "model_error"
figure = "model.ugf_error_pct"
max = 15
about = "Model error"
