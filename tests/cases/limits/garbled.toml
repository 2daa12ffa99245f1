kind = "analog"

[[spec]]
name = "hvn_id_ratio
figure = "unit.hvn_id_ratio"
