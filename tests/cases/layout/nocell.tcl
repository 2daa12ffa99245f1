# Typed in the format of build/cmut_amp/sizing.tcl, with MW on hvn_wide, a cell that cells/ lacks
set block nocell
set source {the missing cell case of the layout test}
set ports {VSS IN OUT}
set devices {
    MW {cell hvn_wide npar 2 nser 1 d OUT g IN s VSS b VSS}
}
set capacitors {
    C1 {cell cmim_unit units 2 top IN bottom OUT}
    C2 {cell cmim_unit units 2 top OUT bottom IN}
    C3 {cell cmim_unit units 2 top IN bottom OUT}
    C4 {cell cmim_unit units 2 top OUT bottom IN}
}
