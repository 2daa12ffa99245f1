* RC form of a small stage; the wiring of each net, summed from its capacitors
*   g1     Cw6 10 + Cw7 3 + Cw10 1 = 14.00 fF
*   IN     Cw1 2 + Cw5 4 = 6.00 fF
*   m_1_2  Cw6 10 + Cw8 0.5 = 10.50 fF
*   n_7    Cw8 0.5 + Cw9 1.25 = 1.75 fF (no main node, named by its pieces)
*   OUT    Cw1 2 + Cw3 1.5 + Cw4 250 + Cw7 3 = 256.50 fF (Cw2 lies within OUT and adds nothing)
*   VDD    on no capacitor, 0.00 fF
*   VSS    Cw4 250 + Cw9 1.25 = 251.25 fF
.subckt stage IN OUT VDD
+ VSS
X1 OUT__label1xt1 g1 m_1_2__a_100_200t0 VSS sg13_hv_nmos ad=0.68p pd=4.68u
+ as=0.68p ps=4.68u w=2u l=0.6u pre_layout=0
X2 g1 IN__label2xt1 cap_cmim l=10u w=10u
Rw1 OUT OUT__label1xt1 12.5
Rw2 OUT__label1xt1 OUT__label1xn2 1k
Rw3 IN IN__label2xt1 3.2
Rw4 m_1_2 m_1_2__a_100_200t0 40
rw5 n_7__a_1t0 n_7__a_2t0 0.5meg
Cw1 OUT__label1xt1 IN__label2xt1 2f
Cw2 OUT OUT__label1xn2 7f
Cw3 OUT__label1xn2 0 1.5f
Cw4 OUT VSS 0.25p
Cw5 IN__label2xt1 gnd 4e-15
Cw6 g1 m_1_2__a_100_200t0 10f
* a value on a continuation line
Cw7 OUT__label1xn2 g1
+ 3e-15
Cw8 m_1_2 n_7__a_1t0 500a
Cw9 n_7__a_2t0 VSS 1.25e-15
Cw10 G1 0 1fF
.ends stage
