set block cs_stage
set source "the hand-written case of the netlist test"
set ports {VDD VSS INP OUT PB NB}
set devices {
    MN1 {cell hvn_finger npar 2 nser 1 d OUT g G1 s VSS b VSS}
    MR  {cell hvn_finger npar 1 nser 3 d OUT g VDD s G1 b VSS}
    MP1 {cell hvp_finger npar 2 nser 2 d OUT g PB s VDD b VDD}
}
set capacitors {
    CIN {cell cmim_unit units 3 top G1 bottom INP}
}
