kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "idd"
figure = "small.idd_ua"
max = 220
unit = "uA"
corners = ["ss_cold"]
