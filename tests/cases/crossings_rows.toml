# Rows for the crossing tests
kind = "models"

[[corner]]
name = "tt"
vdd = 3.3

[[bench]]
name = "demo"
deck = "benches/demo.sp"

[[spec]]
name = "demo_gain"
about = "Gain, with a # inside the text"
figure = "demo.gain_db"
min = 40
unit = "dB"

[[spec]]
name = "demo_step"
figure = "demo.step_lsb"
min = -0.5
max = 0.5
unit = "LSB"
out_of_reach = [
    "first attempt",
    "second attempt",
]

[[spec]]
name = "demo_current"
figure = "demo.current_ua"
max = 500
unit = "uA"
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "demo_delay"
figure = "demo.delay_ns"
max = 2.0   # stretch goal
unit = "ns"
stretch = true

[spice]
options = "reltol=1e-4"
