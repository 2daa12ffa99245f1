kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

# Each row has a condition that the other lacks.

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
at = {vdd = [3.0], temp = [-40]}
