# A design description of a block that has no design equations in lib/germid

set block no_equations
set limits signoff/cmut_amp_full.limits.toml
set ports {VDD VSS INP OUT}
set space {
    input_fingers {36 40}
}
set devices {
    M1  {cell hvn_finger npar input_fingers nser 1 d OUT g INP s VSS b VSS}
}
set capacitors {}
