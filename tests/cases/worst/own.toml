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
at = {vdd = [3.0, 3.3], temp = [-40, 27]}

[[spec]]
name = "hd3"
figure = "hd3.hd3_dbc"
min = -200
max = -30
unit = "dBc"
corners = ["ss_cold"]
