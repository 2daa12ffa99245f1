set block stacks
set source "the hand-written stack case of the netlist test"
set ports {VDD VSS OUT PB}
set devices {
    MS  {cell hvn_finger npar 1 nser 3 d X g PB s VSS b VSS}
    MX  {cell hvn_finger npar 1 nser 2 d OUT g PB s X b VSS}
    MP  {cell hvp_finger npar 1 nser 2 d OUT g PB s VDD b VDD}
    MQ  {cell hvp_finger npar 2 nser 2 d OUT g PB s VDD b VDD}
}
set capacitors {}
set nodeset {condition tt_3.3_27 vdd 3.3 nodes {OUT 2.75}}
