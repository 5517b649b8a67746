kind = "models"

[[spec]]
name = "range_high"
figure = "dco.f_high_ghz"
min = 4.8
unit = "GHz"

[[spec]]
name = "dj_dither"
figure = "loop.dj_dither_ps"
max = 12
unit = "ps"

[[spec]]
name = "power"
figure = "power.total_mw"
max = 32
unit = "mW"
corners = ["tt"]
