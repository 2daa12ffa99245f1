kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "gain_10mhz"
figure = "small.gain.10mhz"
min = 20
unit = "dB"
at = {vdd = [3.3], temp = [27]}
