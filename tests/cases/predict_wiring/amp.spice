* Signal nets of the amplifier, RC form in part; the wiring of each net, summed
* from its capacitors. CIN1, CIN2 and the input pair are X lines and add nothing.
*   G1    Cw1 80 + Cw2 4 + Cw3 96 + Cw4 20 = 200.00 fF, 120.00 fF apart from INP (Cw1)
*   G2    Cw5 80 + Cw6 4 + Cw7 96 + Cw4 20 = 200.00 fF, 120.00 fF apart from INN (Cw5)
*   G3    Cw8 55 + Cw9 5 = 60.00 fF
*   G4    Cw10 55 + Cw9 5 = 60.00 fF
*   OUTN  Cw11 40 + Cw12 10 + Cw13 0.5 = 50.50 fF
*   OUTP  Cw14 39 + Cw15 10 + Cw13 0.5 = 49.50 fF
*   INP   Cw1 80 + Cw6 4 + Cw16 16 = 100.00 fF
*   INN   Cw5 80 + Cw2 4 + Cw17 16 = 100.00 fF
.subckt cmut_amp VDD VSS INP INN OUTP OUTN IBIAS
X1 g1__label1xt2 INP__label12xt1 cap_cmim l=10u w=10u
X2 G2__label3xt2 INN__label13xt1 cap_cmim l=10u w=10u
X3 OUTN__label10xt1 g1__label1xt1 tail VSS sg13_hv_nmos w=2u l=0.6u
X4 OUTP__label9xt1 G2__label3xt1 tail VSS sg13_hv_nmos w=2u l=0.6u
Rw1 g1 g1__label1xt1 10
Rw2 g1__label1xt1 g1__label1xt2 10
Rw3 G2 G2__label3xt1 10
Rw4 G2__label3xt1 G2__label3xt2 10
Rw5 INP INP__label12xt1 5
Rw6 INN INN__label13xt1 5
Rw7 OUTN OUTN__label10xt1 5
Rw8 OUTP OUTP__label9xt1 5
Cw1 g1__label1xt2 INP__label12xt1 80f
Cw2 g1__label1xt1 INN 4f
Cw3 g1 VSS 96f
Cw4 g1__label1xt1 G2__label3xt1 20f
Cw5 G2__label3xt2 INN__label13xt1 80f
Cw6 G2__label3xt1 INP 4f
Cw7 G2 VSS 96f
Cw8 g3 VSS 55f
Cw9 g3 g4 5f
Cw10 g4 0 55f
Cw11 OUTN VSS 40f
Cw12 OUTN__label10xt1 0 10f
Cw13 OUTN OUTP 0.5f
Cw14 OUTP VSS 39f
Cw15 OUTP__label9xt1 gnd 10f
Cw16 INP VSS 16f
Cw17 INN VSS 16f
.ends cmut_amp
