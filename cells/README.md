# Leaf cells

Every germid layout is tiled from the seven leaf cells below. Each cell is drawn by a hand-written Magic Tcl script (`CELL.tcl`) of explicit boxes on the kit's Magic layers, and `make cells` runs the script to write `CELL.mag`. The schematics (`CELL.spice`) are written apart from the layouts. No kit PCell or Magic device generator is used. The arrays that prove the tiling are written by `arrays.tcl` at the pitches in `pitch.tcl`. `germid layout` reads the same pitches and the pin shapes in `pins.tcl` to tile the blocks.

| Cell | Contents | Ports | Size (µm) |
|---|---|---|---|
| hvn_finger | one sg13_hv_nmos, W = 2 µm, L = 0.6 µm, contacted source, drain and gate | D G S B | 1.49 × 3.10 |
| hvp_finger | one sg13_hv_pmos, W = 2 µm, L = 0.5 µm, in its n-well | D G S B | 1.39 × 3.10 |
| hvn_dummy | hvn_finger with gate, source and drain on the bulk rail | B | 1.49 × 3.10 |
| hvp_dummy | hvp_finger with gate, source and drain on the bulk rail | B | 1.39 × 3.10 |
| ptap_ring | p+ substrate-tie segment with 2 × 2 contacts and Metal1 | B | 0.68 × 0.68 |
| ntap_ring | n+ well-tie segment with 2 × 2 contacts, Metal1 and n-well | B | 0.68 × 0.68 |
| cmim_unit | one cap_cmim of 10 × 10 µm, bottom plate on Metal5, top plate on TopMetal1 | TOP BOT | 11.2 × 11.2 (Metal5) |

The sizes exclude the n-well, which extends 0.62 µm beyond the PMOS cells and the n+ segment.

## Fingers

Each finger carries its own bulk rail along its lower edge, a 0.30 µm strip of tap diffusion under Metal1 (p+ to the substrate for NMOS, n+ to the well for PMOS). The kit's DRC deck holds LU.a and LU.b on every cell alone, so a finger without a tie would fail. Abutted fingers in a row join their rails into one. The gate is contacted above the channel on a Metal1 pad. Source and drain are one column of contacts each, 0.11 µm from the gate.

The tap diffusion of the NMOS rail stands 0.43 µm below the channel, so that its implant keeps the 0.40 µm of pSD.j1 from the thick-oxide gate. The PMOS rail stands at the same place, which leaves the 0.03 µm of pSD.d1 between the gate's pSD and the n+ tie.

## Tiling pitch

The pitch in each axis is the smallest at which abutted copies are clean, so one 5 nm grid step less breaks the rule in the table.

| Cell | x pitch (µm) | Binding rule in x | y pitch (µm) | Binding rule in y |
|---|---|---|---|---|
| hvn_finger, hvn_dummy | 1.49 | Act.b, 0.21 µm between the diffusions of neighbours | 3.26 | M1.b, 0.18 µm from the gate pad to the next row's rail |
| hvp_finger, hvp_dummy | 1.39 | Act.b | 3.26 | M1.b |
| ptap_ring, ntap_ring | 0.68 | Cnt.b, 0.18 µm between the contacts of abutted segments | 0.68 | Cnt.b |
| cmim_unit | 11.8 | Mn.f, 0.60 µm between Metal5 plates wider than 10 µm | 11.8 | Mn.f |

Fingers and dummies of one type share a pitch, so dummies close the rows of a device group. The ring segments abut at their pitch, so rows and columns of them close a ring of tap and Metal1. Every cmim_unit keeps its own bottom plate, so units of different capacitors can be interleaved in one array.

The arrays `hvn_finger_2x2`, `hvp_finger_2x2`, `hvn_dummy_2x2`, `hvp_dummy_2x2` and `cmim_unit_2x2` hold 2 × 2 copies at the pitch, and `ptap_ring_loop` and `ntap_ring_loop` a ring of eight segments around an empty site. Every one is a cell of `signoff/leaf_cells.toml`, so the kit's DRC and signoff's LVS judge the tiling.

For each array but the MIM array, a fault in `tests/faults/` moves one axis of the pitch one grid step in, and the signoff run must then fail the array's DRC. The run on 2026-12-24 caught all twelve, by Act.b and M1.b for the fingers and dummies and by Cnt.b for the rings. The two MIM patches are not caught, because the kit's deck reports no Mn.f violation at 0.595 µm between the unit plates. They wait for the own wide-metal spacing check and stand in `signoff/pending`.

## Sign-off

`signoff run signoff/leaf_cells.toml` on 2026-12-24 gave these figures on the extracted cells.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| hvn_id_ratio | 0.97 to 1.03 | 1.000 | 1.000 | 1.000 |
| hvp_id_ratio | 0.97 to 1.03 | 1.000 | 1.000 | 1.000 |
| cmim_c_ratio | 0.98 to 1.10 | 1.015 | 1.016 | 1.013 |

The MIM ratio sits above 1 by the wiring capacitance of the plates, 4.35 fF in that run. The extraction holds no wire resistance, which is why the finger currents agree exactly.

Two items stay open as tool rows in `signoff/pending`. signoff's LVS refuses a schematic that holds no device, which every tap cell is, and its extraction check fails a cell with no wiring capacitance, which hvn_dummy is because all of its nets are the substrate. `tests/cells.test` stands in for both: the tap cells extract to no device and the single port B, and the NMOS dummies to the single net B.
