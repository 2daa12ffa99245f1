# A design whose tail source is drawn from a cell that cells/ does not hold

set block cmut_amp
set limits signoff/cmut_amp_full.limits.toml
set ports {VDD VSS INP INN OUTP OUTN IBIAS}
set space {
    input_fingers {36 40}
}
set devices {
    M1  {cell hvn_finger npar input_fingers nser 1 d OUTN g INP s TAIL b VSS}
    M2  {cell hvn_finger npar input_fingers nser 1 d OUTP g INN s TAIL b VSS}
    M5  {cell nocell_finger npar 32 nser 2 d TAIL g IBIAS s VSS b VSS}
}
set capacitors {}
