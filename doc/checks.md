# Own layout checks

## Ring continuity

Every transistor group of cmut_amp and bootstrap_sh sits in a closed ring of tap segments (ptap_ring and ntap_ring, 0.68 µm square) joined on Metal1. A ring with a gap still connects through the rows' rails, so extraction and LVS cannot see it. `make ring-check` runs `checks/ring_continuity.py` with $PYTHON_EXE on every GDS that `make gds` writes, prints the report and keeps it in `build/checks/ring_continuity.txt`. It exits with 0 only if every layout passes, and CI runs it as its own timed part.

We recognise a ring as follows:

- The tap of a ring is the Activ drawn in the cells ptap_ring and ntap_ring, counted as p+ where pSD covers it and as n+ elsewhere. Each kind is merged on its own.
- A merged tap with a hole is a ring. It is closed when the Metal1 over it also encloses that hole.
- A merged tap without a hole is a broken ring. Open pieces that stand within two tap widths of each other are grouped, the loop they should form is the frame of the group's box at the tap width, and every part of that frame without tap is reported as a gap.
- Two segments that meet only at a corner point do not conduct, so each piece is judged 1 nm inside its edge.
- A transistor is a Gate region (Activ under GatPoly), and it must lie in the hole of a closed ring.

The transistor arrays (hvn_finger_2x2, hvp_finger_2x2, hvn_dummy_2x2, hvp_dummy_2x2) are ringed only where the blocks place them. They are given with `--array`, so their transistors are counted but not failed, while any ring they hold is still checked.

The check knows the layers that our layouts draw: Activ, GatPoly, pSD, NWell, ThickGateOx, Cont, Via1 to Via4, TopVia1, TopVia2, MIM, Vmim, and each metal with its pin (datatype 2) and text (datatype 25) layers. Any other layer fails the layout and is named, because a layer such as nSD or SalBlock could change what a tap is.

| Report line | Cause |
|---|---|
| `gap in p+ ring at X0 Y0 to X1 Y1 um` | a ring whose tap is open, with the box of the missing part |
| `gap in Metal1 of p+ ring at X0 Y0 to X1 Y1 um` | a closed tap whose Metal1 is open |
| `transistor outside any closed ring at X Y um` | a gate that no closed ring encloses, given by its centre |
| `unknown layer L/D; known layers: ...` | a layer the check does not read |
| `no such file`, `cannot read: ...`, `holds no shapes`, `crashed: ...` | a layout that cannot be checked |

The last line of the report is the summary, ending in PASS or FAIL.

### Results

On the tree of commit 58eaa9a with this check added (`make ring-check`, 2026-12-25) every layout passed:

| Layout | Rings | Transistors | Result |
|---|---|---|---|
| cmut_amp | 8 closed (3 p+, 5 n+) | 344, all inside a ring | pass |
| ptap_ring_loop | 1 p+ closed | none | pass |
| ntap_ring_loop | 1 n+ closed | none | pass |
| cmim_unit_2x2 | none | none | pass |
| hvn_finger_2x2, hvp_finger_2x2, hvn_dummy_2x2, hvp_dummy_2x2 | none | 4 each, leaf arrays | pass |

With the first layout of bootstrap_sh added (`make ring-check` on the working tree, 2026-12-25) bootstrap_sh passed with 16 closed rings (10 p+, 6 n+) around 188 transistors, every one inside a closed ring, and every other layout passed as before.

The fault `ring_gap` leaves out the middle segment of the bottom side of the input pair's ring. With it the check reports `gap in p+ ring at 23.800 106.920 to 24.480 107.600 um` and the pair's 86 transistors outside a closed ring.

On core 6, shared with a long run, three runs of `make ring-check` took 4.4 to 4.8 s each (2026-12-25), most of it Magic writing the GDS again, and the check alone took 0.4 s.

The tests in `tests/ring.test` run the check on small layouts in `tests/cases/ring`, which `write_cases.py` there writes: a closed p+ ring and a closed n+ ring, a ring without a side segment or a corner, a segment 1 nm off its neighbour, a segment bare of Metal1, transistors with no ring and beside a ring, an unknown layer, and a missing, cut or empty GDS.

## Wide-metal space

The SG13G2 Layout Rules (sections 5.16 and 5.17, rules M1.f and Mn.f) ask for 0.60 µm between two Metal1 to Metal5 lines where at least one line is wider than 10.0 µm and their parallel run is more than 10.0 µm. The MIM unit cmim_unit, of which cmut_amp tiles its capacitors, has a Metal5 bottom plate 11.2 µm square at a pitch of 11.8 µm, so every gap between two units is held by M5.f. `make wide-metal-check` runs `checks/wide_metal.py` with $PYTHON_EXE on every GDS that `make gds` writes, prints the report and keeps it in `build/checks/wide_metal.txt`. CI runs it as its own timed part.

### The kit's deck

We planted one case of each rule in `tests/cases/wide_metal/planted.gds`, two plates 11.2 µm square and 0.595 µm apart on each of Metal1 to Metal5, 40 µm from the next pair and otherwise clean. `signoff run tests/cases/wide_metal/planted.toml --only drc` (signoff 1.6c, 2026-12-25) printed `pass wide_metal_planted: no violation`. The deck's back-end log lists "Executing rule M1.f" to "Executing rule M5.f", and its reports hold no marker. The deck therefore misses all five rules, and each stands open in `signoff/pending` as `germid:tool:M1.f` to `germid:tool:M5.f`, with this check in its place. Should a later deck flag a rule, that rule is dropped from the check.

### What is measured

Each GDS must hold one top cell, which is flattened. Metal1 to Metal5 are read from their drawing layers (8/0, 10/0, 30/0, 50/0, 67/0) and merged, so abutting shapes form one line. Pin and text layers are not counted as metal, because our pins lie on drawn metal.

- Wide part. Each metal is sized down by 5 µm and back up, which keeps every part of it that a square of more than 10.0 µm fits in. A rectangle is kept whole if its narrower side is over 10.0 µm. Of a shape that is not a rectangle (an L, or plates merged with their straps) only the wide parts are kept, and a narrow arm counts only where it faces a wide part.
- Space. Every pair of facing metal edges closer than 0.600 µm, measured at right angles to the edges, notches inside one shape included.
- Run. The length over which the edge of a wide part and the edge it faces are both present at that space. It must be more than 10.0 µm.
- Width. The lesser of the wide part's depth behind the middle of the run and the length of its edge on that side. For a rectangle this is its narrower side. Where both lines are wide, the greater width is given.

Only edges at 0 and 90 degrees are handled, and our layouts have no others. The run is taken one edge pair at a time, so two wide lines that face each other at two different spaces are judged on each stretch alone.

Each violation is one line with the file, the rule, the layer, the space, the width, the run and the middle of the gap in µm, for example

    build/gds/cmim_unit_2x2.gds M5.f Metal5 space 0.595 um under 0.600 um, width 11.200 um, run 11.200 um, at (11.797, 5.900) um

Each file then gets a count, and the last line sums them. The exit status is 0 with no violation and 1 with any. The check exits with 2 and prints only the reason for a file that is missing or cannot be read, a GDS with other than one top cell or with no shapes, an edge at another angle, or a layer outside its table. It knows the layers of our layouts: Activ, GatPoly, Cont, pSD, NWell, ThickGateOx, MIM, Vmim, Via1 to Via4, TopVia1, TopVia2, Metal1 to Metal5, TopMetal1 and TopMetal2, and the pin (datatype 2) and text (datatype 25) layers of each metal. Metal fill (datatype 22) is among the layers it refuses.

### Results

On the GDS of `make gds` in the working tree of commit 58eaa9a (2026-12-25) the check found no violation in any of the eight files. A run with the limit raised to 0.601 µm found 4 gaps in cmim_unit_2x2 and 349 in cmut_amp, every one between 11.2 µm plates at exactly 0.600 µm over 11.2 µm, so the MIM pitch holds M5.f with no margin.

With the first layout of bootstrap_sh added (`make wide-metal-check` on the working tree, 2026-12-25) the check found no violation in any of the nine files.

The faults pitch_cmim_unit_x and pitch_cmim_unit_y move the unit plates to 0.595 µm. The check then finds two M5.f gaps in cmim_unit_2x2 for each, at x = 11.797 µm in x and at y = 11.797 µm in y, and `make wide-metal-check` fails. Both are listed in `signoff/leaf_cells.toml`.
