# CMUT front-end amplifier after Bose and Mandal, section II, with both gate
# ladders hung from the outputs (shared design review, finding O1)

set block cmut_amp
set limits signoff/cmut_amp_full.limits.toml
set ports {VDD VSS INP INN OUTP OUTN IBIAS}

# BENCH CONDITIONS
set ibias 10e-6            ;# sunk into MB by the bench
set load 100e-15           ;# on each output
set swing 0.02             ;# peak differential input of the hd3 bench
set band {1e6 15e6}        ;# noise integration

# ESTIMATES FROM THE LAYOUT
# Wiring as germid wiring reads it from the RC extraction of the floorplan
# below (doc/cmut_amp.md, Layout, Wiring estimates). The kit's Magic style
# gives the n-well no junction capacitance, so well_cap stays an estimate.
set unit_cap 151.6e-15         ;# cap_cmim 10 x 10 um at cap_typ, 1 MHz
set input_gate_wiring 260e-15  ;# G1 or G2 to all but its CIN's other plate
set load_gate_wiring 75e-15    ;# G3 or G4
set output_wiring 18e-15       ;# each output, apart from its drain tracks
set drain_wiring 0.9e-15       ;# each output, per input or load finger
set well_cap 3e-15             ;# n-well of one diode finger to the substrate
set output_budget 50e-15       ;# most wiring on each output

# SIZING TARGETS
set section_corner 0.3e6   ;# each high-pass section at its worst condition
set divider 0.9            ;# least CIN / (CIN + gate load)
set supply_target 170e-6   ;# most supply current at any condition, under the row's 220 uA

# SEARCH SPACE
set space {
    input_fingers {36 40 44 48 52 56 60}
    tail_fingers {28 30 32 34 36}
    load_fingers {8 10 12 14}
    load_nser {1 2}
    diode_fingers {2 4}
    resistor_nser {16}
    resistor_chain {1 2}
}

# TOPOLOGY
# npar, nser and units may name search variables and the solved cin_units and
# cc_units. MR is resistor_chain composites of resistor_nser fingers in series.
# CC is two halves turned opposite ways, so both load gates carry one bottom
# plate each.
set devices {
    M1  {cell hvn_finger npar input_fingers nser 1 d OUTN g G1 s TAIL b VSS}
    M2  {cell hvn_finger npar input_fingers nser 1 d OUTP g G2 s TAIL b VSS}
    M3  {cell hvp_finger npar load_fingers nser load_nser d OUTN g G3 s VDD b VDD}
    M4  {cell hvp_finger npar load_fingers nser load_nser d OUTP g G4 s VDD b VDD}
    M5  {cell hvn_finger npar tail_fingers nser 2 d TAIL g IBIAS s VSS b VSS}
    MB  {cell hvn_finger npar 2 nser 2 d IBIAS g IBIAS s VSS b VSS}
    MW1 {cell hvn_finger npar 1 nser 16 d NP g IBIAS s VSS b VSS}
    MWP {cell hvp_finger npar 4 nser 1 d NP g NP s VDD b VDD}
    MWQ {cell hvp_finger npar 1 nser 16 d NW g NP s VDD b VDD}
    MW  {cell hvn_finger npar 1 nser 16 d NW g NW s VSS b VSS}
    MF1 {cell hvn_finger npar 1 nser 16 d G1 g NW s VSS b VSS}
    MF2 {cell hvn_finger npar 1 nser 16 d G2 g NW s VSS b VSS}
    MF7 {cell hvn_finger npar 1 nser 16 d G3 g NW s VSS b VSS}
    MF8 {cell hvn_finger npar 1 nser 16 d G4 g NW s VSS b VSS}
    MF3 {cell hvp_finger npar diode_fingers nser 1 d G1 g G1 s OUTN b OUTN}
    MF4 {cell hvp_finger npar diode_fingers nser 1 d G2 g G2 s OUTP b OUTP}
    MF5 {cell hvp_finger npar diode_fingers nser 1 d G3 g G3 s OUTN b OUTN}
    MF6 {cell hvp_finger npar diode_fingers nser 1 d G4 g G4 s OUTP b OUTP}
    MR  {cell hvp_finger npar 1 nser {resistor_nser resistor_chain} d OUTP g VSS s OUTN b VDD}
}
set capacitors {
    CIN1 {cell cmim_unit units cin_units top G1 bottom INP}
    CIN2 {cell cmim_unit units cin_units top G2 bottom INN}
    CC1  {cell cmim_unit units cc_units top G3 bottom G4}
    CC2  {cell cmim_unit units cc_units top G4 bottom G3}
}

# FLOORPLAN
# Transistor groups from the bottom up, each in its own guard ring; CC below
# them, the channel of Metal4 lines to their right and CIN beyond it. The
# pair, the loads, the diodes and MR, which carry the outputs, stand next to
# each other, and the diodes that share an output share one well. A device
# named twice in a chains group has its chains split between both places.
# The outputs take the channel's first lines, with a quiet line between them
# and every other differential pair, and VSS last for the ring ties of the
# capacitor arrays.
set floorplan {
    below {mim {CC1 CC2} rows 2}
    column {
        {chains {MW1 MW MF1 MF2 MF7 MF8} rows 6}
        {chains {M5 MB M5} rows 3}
        {pair M1 M2 rows 3}
        {pair M3 M4 rows 1}
        {chains {MF3 MF5} rows 1}
        {chains {MF4 MF6} rows 1}
        {chains {MR MWQ} rows 2}
        {chains {MWP} rows 1}
    }
    right {mim {CIN1 CIN2} rows 13}
    channel {OUTN TAIL OUTP IBIAS G1 NW G2 VDD G3 NP G4 VSS}
}
