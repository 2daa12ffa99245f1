# A design description whose search space misses its closing brace

set block cmut_amp
set limits signoff/cmut_amp_full.limits.toml
set ports {VDD VSS INP INN OUTP OUTN IBIAS}

set space {
    input_fingers {36 40}
    tail_fingers {28 30}

set devices {
    M1  {cell hvn_finger npar input_fingers nser 1 d OUTN g G1 s TAIL b VSS}
}
set capacitors {}
