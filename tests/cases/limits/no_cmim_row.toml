kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "hvn_id_ratio"
figure = "unit.hvn_id_ratio"
min = 0.97
max = 1.03
