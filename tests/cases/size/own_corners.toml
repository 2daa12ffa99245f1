kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 3.0
temp = -40

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.0
temp = 125

# gain at both processes, idd at the typical one only

[[spec]]
name = "gain_10mhz"
figure = "small.gain_10mhz_db"
min = 20
unit = "dB"
at = {vdd = [3.3], temp = [27]}

[[spec]]
name = "idd"
figure = "small.idd_ua"
max = 220
unit = "uA"
corners = ["tt"]
at = {vdd = [3.3], temp = [27, 125]}
