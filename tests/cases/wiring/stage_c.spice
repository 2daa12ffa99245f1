* C-only form of stage.spice, one node a net and the same sums
.subckt stage IN OUT VDD VSS
X1 OUT g1 m_1_2 VSS sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.6u pre_layout=0
X2 g1 IN cap_cmim l=10u w=10u
Cw1 OUT IN 2f
Cw3 OUT 0 1.5f
Cw4 OUT VSS 0.25p
Cw5 IN GND 4e-15
Cw6 g1 m_1_2 10f
Cw7 OUT g1 3e-15
Cw8 m_1_2 n_7 500a
Cw9 n_7 VSS 1.25e-15
Cw10 G1 0 1f
.ends stage
