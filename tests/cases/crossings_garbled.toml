[[spec]]
name = "demo_gain"
figure = "demo.gain_db"
min = forty
