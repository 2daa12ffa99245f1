# Pseudo-differential bootstrapped sample-and-hold after Abo and Gray, each
# side an NMOS follower into a bootstrapped NMOS switch and a MIM hold
# capacitor, with the hold-phase nodes on the held rail VL (shared design
# review, findings O4, R2 and R3)

set block bootstrap_sh
set limits signoff/bootstrap_sh_full.limits.toml
set ports {VDD VSS INP INN OUTP OUTN CLK IBIAS}

# BENCH CONDITIONS
set ibias 10e-6            ;# sunk into MBB by the bench
set level_typical 0.55     ;# the amplifier's typical output, under VDD
set level_high 0.45        ;# its highest, where the first-edge step is largest
set level_low 0.67         ;# its lowest
set swing 0.25             ;# full scale, peak on each side
set period 25e-9           ;# 40 MS/s, tracking while CLK is high
set band_edge 15e6         ;# highest signal frequency
set hold_step 0.19         ;# largest move of the input during one hold
set fall 0.17              ;# largest fall of one side from one hold to the next
set tone 10e6              ;# for the tracking distortion

# ESTIMATES
set unit_cap 151.6e-15     ;# cap_cmim 10 x 10 um at cap_typ, 1 MHz
set mim_high 1.1           ;# cap_wcs
set gate_wiring 20e-15     ;# each switch gate
set hold_wiring 30e-15     ;# each hold capacitor's top plate
set clock_load 60e-15      ;# each clock driver's output

# SIZING TARGETS
set stress_target 3.2      ;# boosted Vgs plus the hold step, under the 3.3 V rating
set ktc_noise 105e-6       ;# differential kT/C noise at 125 C
set track_factor 3         ;# tracking corner over the band edge
set level_range {1.25 2.10}
set supply_target 300e-6

# SEARCH SPACE
set space {
    follower_fingers {6 8 10 12}
    sink_chains {12 14 16}
    switch_fingers {4 6 8 10}
    charge_fingers {8 16}
    boost_fingers {2 3 4}
    boost_ratio {4 6 8 12}
}

# TOPOLOGY
# Per side: follower MS and its sink MSB, switch MW, boost capacitor CB with
# MC (VDD to its top plate), ML (its bottom plate to VL), MI (its bottom plate
# to the follower), MP (its top plate to the switch gate, well on the top
# plate), the kick path MK under the cascode MKC with MX keeping MP's gate on
# the bottom plate, MU holding MP's gate at VDD in hold, and the switch gate's
# pull-down MGD under the cascode MGC. Shared: the bias diode MBB, the rail VL
# (diode MVL fed by MVP, mirrored from MPR) and two clock inverters whose low
# level is VL.
set devices {
    MBB  {cell hvn_finger npar 2 nser 2 d IBIAS g IBIAS s VSS b VSS}
    MBR  {cell hvn_finger npar 1 nser 2 d PR g IBIAS s VSS b VSS}
    MPR  {cell hvp_finger npar 1 nser 4 d PR g PR s VDD b VDD}
    MVP  {cell hvp_finger npar 2 nser 4 d VL g PR s VDD b VDD}
    MVL  {cell hvn_finger npar 4 nser 1 d VL g VL s VSS b VSS}
    MI1P {cell hvp_finger npar 2 nser 1 d CLKB g CLK s VDD b VDD}
    MI1N {cell hvn_finger npar 1 nser 1 d CLKB g CLK s VL b VSS}
    MI2P {cell hvp_finger npar 2 nser 1 d CLKD g CLKB s VDD b VDD}
    MI2N {cell hvn_finger npar 1 nser 1 d CLKD g CLKB s VL b VSS}
    MSP  {cell hvn_finger npar follower_fingers nser 1 d VDD g INP s FP b VSS}
    MSN  {cell hvn_finger npar follower_fingers nser 1 d VDD g INN s FN b VSS}
    MSBP {cell hvn_finger npar sink_chains nser 2 d FP g IBIAS s VSS b VSS}
    MSBN {cell hvn_finger npar sink_chains nser 2 d FN g IBIAS s VSS b VSS}
    MWP  {cell hvn_finger npar switch_fingers nser 1 d FP g GP s OUTP b VSS}
    MWN  {cell hvn_finger npar switch_fingers nser 1 d FN g GN s OUTN b VSS}
    MCP  {cell hvp_finger npar charge_fingers nser 1 d TP g GP s VDD b TP}
    MCN  {cell hvp_finger npar charge_fingers nser 1 d TN g GN s VDD b TN}
    MLP  {cell hvn_finger npar 2 nser 1 d BP g CLKB s VL b VSS}
    MLN  {cell hvn_finger npar 2 nser 1 d BN g CLKB s VL b VSS}
    MIP  {cell hvn_finger npar 2 nser 1 d BP g GP s FP b VSS}
    MIN  {cell hvn_finger npar 2 nser 1 d BN g GN s FN b VSS}
    MPP  {cell hvp_finger npar boost_fingers nser 1 d GP g XP s TP b TP}
    MPN  {cell hvp_finger npar boost_fingers nser 1 d GN g XN s TN b TN}
    MUP  {cell hvp_finger npar 1 nser 1 d XP g CLKD s VDD b VDD}
    MUN  {cell hvp_finger npar 1 nser 1 d XN g CLKD s VDD b VDD}
    MXP  {cell hvn_finger npar 1 nser 1 d XP g GP s BP b VSS}
    MXN  {cell hvn_finger npar 1 nser 1 d XN g GN s BN b VSS}
    MKCP {cell hvn_finger npar 1 nser 1 d XP g VDD s KP b VSS}
    MKCN {cell hvn_finger npar 1 nser 1 d XN g VDD s KN b VSS}
    MKP  {cell hvn_finger npar 1 nser 1 d KP g CLKD s BP b VSS}
    MKN  {cell hvn_finger npar 1 nser 1 d KN g CLKD s BN b VSS}
    MGCP {cell hvn_finger npar 2 nser 1 d GP g VDD s DP b VSS}
    MGCN {cell hvn_finger npar 2 nser 1 d GN g VDD s DN b VSS}
    MGDP {cell hvn_finger npar 2 nser 1 d DP g CLKB s VL b VSS}
    MGDN {cell hvn_finger npar 2 nser 1 d DN g CLKB s VL b VSS}
}
set capacitors {
    CVL {cell cmim_unit units 13 top VL bottom VSS}
    CBP {cell cmim_unit units cb_units top TP bottom BP}
    CBN {cell cmim_unit units cb_units top TN bottom BN}
    CHP {cell cmim_unit units ch_units top OUTP bottom VSS}
    CHN {cell cmim_unit units ch_units top OUTN bottom VSS}
}

# FLOORPLAN
# The P side left of the channel and its mirror, the N side, right of it.
# Each side stacks CH, then CB with both plates' buses on its upper side, then
# the groups that carry the boosted nodes T, G, B and X, nearest CB first; the
# follower and its sink stand above them. Below the sides, CVL lies under the
# P side and the shared bias, rail and clock groups under the N side. The
# boosted lines take the channel's outer places, nearest their groups, and
# germid refuses a layout that gives one of them more wire than the length
# below (um). VSS is the first shared line, because CVL's bus reaches it from
# the left at the height of the shared groups' tracks.
set floorplan {
    base {
        mim {CVL rows 4}
        column {
            {chains {MBB MBR MVL} rows 1}
            {chains {MI1N MI2N} rows 1}
            {chains {MPR MVP} rows 1}
            {chains {MI1P MI2P} rows 1}
        }
    }
    side {
        mim {{CHP rows 2} {CBP rows 1 rise 1}}
        column {
            {chains {MCP MPP} rows 1}
            {chains {MWP MIP MXP} rows 1}
            {chains {MLP MGDP MKP MGCP MKCP} rows 2}
            {chains {MUP} rows 1}
            {chains {MSP} rows 1}
            {chains {MSBP} rows 2}
        }
        channel {TP GP BP XP KP DP OUTP FP INP}
    }
    centre {VSS IBIAS PR VL VDD CLK CLKB CLKD}
    boosted {nets {TP GP BP XP} length 160}
}
