# Adding a block to germid

germid takes a block through three steps.

- `germid characterise` runs ngspice over sg13_hv_nmos and sg13_hv_pmos at the tt, ss, ff, sf and fs corners and at −40, 27 and 125 °C, and writes the device tables.
- `germid size BLOCK` reads the design description, limits file and design equations of the block, scores each candidate of the search space at each condition, and writes `build/BLOCK/sizing.tcl` and `build/BLOCK/predicted.csv`.
- `germid netlist BLOCK` checks the sizing and writes `netlists/BLOCK.spice`, with one instance for each leaf finger and each MIM unit followed by the leaf cells it uses, and `netlists/BLOCK.nodeset` where the block gives its node voltages.

`germid predict BLOCK` then compares the predictions with signoff's simulations of the same sizes (`doc/cmut_amp.md`, Prediction check). The layout script writer is not built yet. We add a block in four pieces: a design description, design equations, a limits file and make targets. Only cmut_amp has them today, and the generic sizing code still holds some of its names, which are listed below.

## Device tables

Each table holds one row for each chain length, VGS, VDS and VSB of the grid (README, Tools). Between grid points `::germid::tables::value` reads VGS linearly, VDS as a monotone cubic in log VDS through the four nearest points, and VSB at equal VGS − VTH, with vth a monotone cubic in sqrt(VSB + 0.9 V); id, id_w, gm, gds, gmb, sid and sfl go in their logarithm. `::germid::tables::vgs_for` finds the pair of grid VGS points that holds a target current on a quick trilinear reading and then reads the pair as `value` does.

`tests/offgrid.test` draws 40 points with seed 12 (device, chain, corner, temperature, VGS 0.5 to 3.6 V, VDS 0.05 to 3.6 V, VSB 0 to 2.4 V), keeps the first 30 that carry over 1 nA in ngspice, and compares id from an op and gm and gds from a 1 Hz AC run of the same chain with the table. A point over 5 % in id or gm or over 10 % in gds is a miss.

| Lookup and grid | Points over the limits | Largest errors |
|---|---|---|
| trilinear, VDS at 8 points (before) | 8 of 30 | id −22.0 %, gm −29.4 %, gds +47.4 % |
| cubic in log VDS, VSB at equal VGS − VTH, VDS at 13 points (0.1, 0.35, 0.7, 1.3 and 2.0 V added) | 0 of 30 | id +2.0 %, gm +1.7 %, gds −3.8 % |

The first row is the test run on a copy of the project before the change (its tables and lookups, with the test files added), the second `tests/offgrid.test` itself, both on 2026-12-24. With the new grid and the old lookups, two points still missed (id −22.0 % and −15.2 %, both PMOS between VSB points at 125 °C).

### Weak sweeps at −40 °C

Each deck solves the single finger and all 16 composites (104 inner nodes) as one circuit, so Newton must settle every inner node in the same iteration. At −40 °C, deep in weak inversion and at high VSB, the lowest inner nodes of the stacks carry femtoamperes and their iterates wander by 0.1 to 1 µV, as much as ngspice's default vntol of 1 µV. At the tt point of VGS 0.6 V, VDS 1.0 V and VSB 2.4 V Newton took 465 iterations at vntol 1 µV, 23 at 2 µV and 8 at 5 µV, against itl2's 50. ngspice then stepped gmin and the sources and, in eight of the ten −40 °C runs, went on from its transient op. A run that has been through source stepping behaves to its end as if 1 TΩ joined every inner node to ground (a lone stack with those shunts gives the same node voltages to five digits), so every later point of the run was spoiled as well, in nmos ss and pmos fs too, which stepped the sources without reaching the transient op.

Below 0 °C the weak sweeps now run at vntol 10 µV, which reltol already allows a 1 V node, and the strong sweeps and the 27 and 125 °C decks are unchanged. `::germid::ngspice::run` fails a log that holds ngspice's `Transient op started`, and a characterisation log that holds `Starting source stepping` fails too (`tests/ngspice.test`, `tests/characterise.test`). A .nodeset or a stepped start would act at the start of a sweep only, which converged already, and itl2 at 500 or 2000 still left two or three runs on the transient op.

`taskset -c 5,6,7 bin/germid characterise -j 3` before and after (2026-12-25, 09:32 and 10:42 UTC) gave the 20 tables at 27 and 125 °C byte for byte, and changed all ten at −40 °C. Rows of those ten tables, by their place against the first stepping of the old run, with the relative change |a − b| / max(|a|, |b|):

| Rows | Count | Over 1e-3 | Change |
|---|---|---|---|
| at the transient-op points | 50 | 47 | the old drain currents were 3 to 11 nA where 0.02 to 3.2 fA is right |
| after the first stepping | 194,440 | 57,027 | the old values were wrong, almost all at id under 1 nA; at id of 1 nA or more 71 of 97,000 composite rows and no single-finger row move over 1e-3 |
| before it | 120,760 | 7,579 | the new vntol only, in the forward differences of composites under 7.7 fA, where neither run resolves gm (2.5e-17 S); id moves by at most 6.2e-4 |

Each of the 650 blocks of the new −40 °C runs, run on its own, gives the full run's values byte for byte, and the 577 blocks that need no source stepping alone with the old deck agree with the new tables within 6.2e-4 in id. The sizing of candidate 171 on the new tables chose the same candidate, and its predictions moved by at most 6.6e-5 (the loads' headroom at ff, 3.0 V, −40 °C).

## Design description

`designs/BLOCK.tcl` is a Tcl script. germid sources it in a separate interpreter and keeps the scalar variables it sets. An error in it is reported with the file and line, and a missing required variable stops the run with `no NAME`.

| Variable | Holds |
|---|---|
| block | the block name, which is also the namespace of the equations and must match the file name |
| limits | the limits file, from the repository root |
| ports | the subcircuit ports, in order |
| devices | a name and a description for each transistor: `cell` (hvn_finger or hvp_finger), `npar` parallel chains of `nser` fingers in series, and the nets `d g s b` |
| capacitors | a name and a description for each capacitor: `cell` (cmim_unit), `units` in parallel, and the nets `top bottom` |
| space | each search variable with its list of values, whose combinations (at most 10000) are the candidates |

Each of npar, nser and units is a list of words whose product is the count. A word is a positive integer, a search variable, or one of the solved capacitor counts cin_units and cc_units (cmut_amp's MR has `nser {resistor_nser resistor_chain}`). Other design variables cannot appear there. `germid size` stops at once on a device or capacitor whose cell is not a leaf cell that `germid netlist` takes, and, once the tables are open, on a leaf cell without its schematic in `cells/`. The counts and nets are checked by `germid netlist`. Names must be plain identifiers, device and capacitor names must differ in more than case, a net must reach two different terminals or a port, and each port must reach a terminal.

Any other variable the description sets is passed to the equations. cmut_amp sets bench conditions (ibias, load, swing, band), estimates from the layout (unit_cap, input_gate_wiring, load_gate_wiring, output_wiring, drain_wiring, well_cap, output_budget) and sizing targets (section_corner, divider, supply_target). Its equations open the design, the candidate and the condition into one scope in that order, so a design variable there must not share a name with a search variable or a condition key. A design variable named like an argument of point, capacitors, figures or schematic, or like a variable of the block's namespace (for cmut_amp candidate, condition, point, points, cinUnits, ccUnits, pi and boltzmann), would replace that name inside the equations, so germid size refuses the design and names each such variable.

The description sets no conditions. They come from the limits file, where each binding row has its own:

- the processes are the `process` of each `[[corner]]`, or of the corners that the row names in `corners` (the corner's vdd and temp are not read),
- each process is crossed with the `vdd` and `temp` lists of the row's `at` table,
- rows with `stretch = true` are left out.

The sizing runs at the conditions of all predicted rows together, which gives cmut_amp 45 conditions named like `ss_3.0_-40`, and judges each row only at its own. The DC point and the constraints are needed at every condition. The corners and temperatures must be ones the tables hold. `germid worst` judges each row of a predictions file at its own conditions in the same way (a row without an at table at its corners as they stand), and a row whose column has no line there fails.

## Design equations

`lib/germid/BLOCK.tcl` defines the namespace `::germid::BLOCK` with the seven procedures below (and optionally nodes, grounded and refuse), and we add BLOCK to the list of parts that `lib/germid/germid.tcl` sources. A design whose block has none of them stops with the one line `block BLOCK has no design equations (no lib/germid/BLOCK.tcl)`, and one that lacks only some is told which.

| Procedure | Arguments | Returns |
|---|---|---|
| point | design, candidate, condition | a dict of the DC point at the condition, or a GERMID error from `::germid::fail` where the candidate has no DC point |
| capacitors | design, points | the solved capacitor unit counts, from the DC points of the conditions that have one |
| figures | design, point, then the counts | a dict with one entry for the figure name of each binding row (the part after the first dot in `figure`, so `small.gain.10mhz` gives gain.10mhz) and any extra named values |
| capacitor_units | none | the names of the counts that capacitors returns, in its order (cin_units cc_units for cmut_amp, cb_units ch_units for bootstrap_sh), which the sizing file and the report use |
| constraints | none | the names of extra figures that must stay positive, headroom in volts (or room in µA where the name ends in _ua) |
| unpredicted | none | a dict from figure name to the reason germid does not predict it |
| schematic | design | the design with its layout estimates set to zero, for `germid predict`'s sizing cases, which run on the schematic |
| refuse (optional) | condition name, figures | a GERMID error where the chosen candidate's figures must not be built at all; bootstrap_sh refuses a predicted stress over 3.3 V and names the device, its terminals and the condition |
| nodes (optional) | point, vdd | a dict from node to volts; `germid size` keeps it for tt, 3.3 V, 27 °C in the sizing, and `germid netlist` writes it as `netlists/BLOCK.nodeset` |

The design is a dict of the variables of the description and the candidate a dict of one value for each search variable. The condition holds name, corner, vdd and temp, and nmos and pmos, the handles of the sg13_hv_nmos and sg13_hv_pmos tables at that corner and temperature. The equations read them with `::germid::tables::value` and solve for VGS with `::germid::tables::vgs_for`, with nser one of 1, 2, 4, 8 and 16.

- Any error from point other than a GERMID one stops the run as an internal error.
- The values that figures returns are written to predicted.csv as numbers, so lists belong in the point.
- A binding row whose figure is neither in the figures nor in unpredicted stops the run with a message that names it.
- Rows named by unpredicted are left out of the search and printed as not predicted, with the reason. The benches measure them (cmut_amp leaves settle to the start-up bench).

### Search and report

A candidate scores its least normalised margin over the predicted rows, each at its own conditions, and each constraint counts as its value over 0.1 (V or µA), so a room in µA binds only once it is nearly spent. A candidate without a DC point at some condition scores −1e9, the highest score wins, and the first of equals is kept. If the chosen candidate still lacks a DC point, the run stops and names the condition.

The report prints the chosen candidate, the worst condition of each row as `germid worst` finds it, the unpredicted rows, the least value of each constraint and, for a block with input_fingers, the input-pair fault. Each row or constraint that misses at a condition must stand in `signoff/pending` as `germid:size:ROW/CONDITION`. A miss that is not listed, or a listed one that is met, makes `germid size` exit with 1.

## Names still special to cmut_amp

bootstrap_sh is the second block, and `lib/germid/size.tcl` now takes the counts' names from capacitor_units and runs the input-pair fault only for a block with input_fingers. Still left:

- evaluate gives the placeholder counts `{1 1}` to a candidate with no DC point at any condition, which fits two counts.
- open_tables opens only the sg13_hv_nmos and sg13_hv_pmos tables.

Outside the sizing, `lib/germid/netlist.tcl` accepts only the cells hvn_finger, hvp_finger and cmim_unit, so a block that needs another leaf cell must add it there.

## Limits and make targets

`signoff/BLOCK.limits.toml` is an exact copy of the locked specification and is never edited here. Each binding row needs name, figure, min or max, and an at table. A row not yet met after extraction goes in `signoff/pending` as `BLOCK:spec:ROW` with its reason on the same line, and so do the block's drc, lvs, pex, rebuilt and faults entries until they are built.

The Makefile's size and netlist targets belong to cmut_amp. size depends on characterise and runs `bin/germid size cmut_amp`, netlist depends on size and runs `bin/germid netlist cmut_amp`, and all builds netlist. A new block gets the same pair (size_BLOCK and netlist_BLOCK) in a separate section, and its netlist target joins all.

## Mismatch study

`make mc` builds the layout and runs cmut_amp's offset bench on the extracted netlist at tt with `signoff sim`, 200 fixed-seed samples by default (MC_SAMPLES, MC_SEED, and MC_JOBS, which defaults to nproc). `germid mc build/mc/spec/values.csv` then prints the count, the mean and the sample sigma (n − 1) of offset_mv, each with its 95 % confidence interval. The mean's interval uses Student's t and the sigma's the chi-square distribution.

signoff's values.csv holds only the sigma of a sampled row, so germid mc reads offset_mv from the post.log of every run folder beside it (offset/tt_sample_SEED), and the number of folders must equal the count of samples that the row states. The quantiles are approximations (Wilson-Hilferty for chi-square and a Cornish-Fisher series for t) that stay within 1 % of the tables from 9 degrees of freedom up. For that reason fewer than 10 samples are refused. A missing or empty file, a line that does not parse, a missing offset row or figure, and a value that is not a finite number all fail before anything is printed. With `--markdown` the command prints the table that `make mc` completes with the seed, commit, time and command in `build/mc/mc.md`.
