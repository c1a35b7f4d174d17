
# Noise and output impedance rows in the form agreed for their benches

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "zout"
deck = "benches/zout.sp"

[[spec]]
name = "noise_0p1_10hz"
figure = "noise.noise_0p1_10hz_uv"
max = 40
unit = "uV"
stretch = true
corners = ["typical"]
reason = "test case"
about = "Output noise from 0.1 to 10 Hz, estimate from .noise"

[[spec]]
name = "noise_10hz_100khz"
figure = "noise.noise_10hz_100khz_uv"
max = 150
unit = "uV"
stretch = true
corners = ["typical"]
reason = "test case"
about = "Output noise from 10 Hz to 100 kHz, estimate from .noise"

[[spec]]
name = "zout_1khz"
figure = "zout.zout_1khz_kohm"
max = 300
unit = "kohm"
stretch = true
about = "Output impedance of VREF at 1 kHz"
