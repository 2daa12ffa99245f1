kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "gain_10mhz"
figure = "gain.gain_10mhz_db"
min = 20
unit = "dB"

[[spec]]
name = "idd"
figure = "op.idd_ua"
max = 220
unit = "uA"

[[spec]]
name = "hd3"
figure = "hd3.hd3_dbc"
min = -200
max = -30
unit = "dBc"

[[spec]]
name = "offset"
figure = "offset.offset_mv"
max = 15
unit = "mV"
statistic = "sigma"
samples = 40
stretch = true
