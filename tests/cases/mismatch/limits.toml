[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 60

[[spec]]
name = "step"
figure = "dac.lsb_uv"
min = 120
max = 250

[[spec]]
name = "offset"
figure = "cal.offset_after_uv"
max = 250

[[spec]]
name = "reported"
figure = "ac.ugf_mhz"
stretch = true
