# Typed in the format of build/cmut_amp/sizing.tcl, two NMOS devices of four fingers on one source
set block pair4
set source {the pair case of the layout test}
set ports {VSS INA INB OUTA OUTB}
set devices {
    MA {cell hvn_finger npar 4 nser 1 d OUTA g INA s TAIL b VSS}
    MB {cell hvn_finger npar 4 nser 1 d OUTB g INB s TAIL b VSS}
}
set capacitors {}
