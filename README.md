# germid

germid sizes analog front ends on the 3.3 V devices of IHP SG13G2 (sg13_hv_nmos, sg13_hv_pmos and cap_cmim). It characterises the devices with ngspice, sizes a block from its design equations, writes the netlist and a Magic Tcl script that tiles our hand-drawn leaf cells into the layout, and hands the block to sign-off. We prove it on a CMUT front-end amplifier (cmut_amp) and the bootstrapped sample-and-hold after it (bootstrap_sh).

So far the leaf cells (`cells/README.md`), the device tables, the sizing, netlist, layout, benches and sign-off of cmut_amp (`doc/cmut_amp.md`), the sizing, netlist, benches (with the SFDR bench), layout and short-form sign-off on the C extraction of bootstrap_sh (`doc/bootstrap_sh.md`) and the own layout checks (`doc/checks.md`) are built. The open items stand in `signoff/pending`.

## Set-up and use

Set `PDK_ROOT` to the folder that holds the kit (`$PDK_ROOT/ihp-sg13g2`); germid stops at once without it. Then two commands do all the work:

```
make          # characterises the devices, sizes cmut_amp, writes its netlist and layout, signs off the leaf cells and cmut_amp
make test     # runs the tests, ending with "N passed, N failed"
```

`make test` on a fresh clone characterises the devices first. The steps can also be run alone.

| Command | Reads | Writes |
|---|---|---|
| `make characterise` (`bin/germid characterise [-j JOBS] [DEVICE/CORNER_TEMP ...]`) | the kit's models | `build/tables/DEVICE/CORNER_TEMP.csv` |
| `make size` (`bin/germid size [-j JOBS] BLOCK`, for cmut_amp and bootstrap_sh) | the tables, `designs/BLOCK.tcl`, `signoff/BLOCK_full.limits.toml` (all 45 conditions) | `build/BLOCK/sizing.tcl`, `predicted.csv` |
| `make netlist` (`bin/germid netlist BLOCK [--out FOLDER]`, for both blocks) | the sizing | `build/BLOCK/views/BLOCK.spice`, `.nodeset`, `.ic` (`netlists/` without `--out`) |
| `make layout` (`bin/germid layout BLOCK [--out FOLDER]`, then Magic, for both blocks) | the sizing, the floorplan in `designs/BLOCK.tcl`, `cells/` | `build/BLOCK/views/BLOCK.tcl` (`layout/` without `--out`), and `build/BLOCK/BLOCK.mag` from the committed `layout/BLOCK.tcl` |
| `make views` | the fresh views | the committed `netlists/BLOCK.*` and `layout/BLOCK.tcl` of both blocks |
| `make layout-png` | the layout | `doc/cmut_amp_layout.png`, through `$PYTHON_EXE doc/layout_png.py` |
| `make signoff-amp` (`signoff run signoff/cmut_amp.toml`) | the netlist, its nodeset, the layout, `benches/cmut_amp_*`, at the six conditions of the short form, with the faults | `build/signoff/cmut_amp/` |
| `make signoff-full` (`signoff run signoff/cmut_amp_full.toml`, all cores) | the same at the full grid of 45 conditions, without faults | `build/signoff/cmut_amp_full/`, its table in `doc/signoff/cmut_amp_full.md` and the datasheet plots `doc/cmut_amp_gain.png` and `doc/cmut_amp_noise.png` (gnuplot) |
| `make mc` (`signoff sim ... offset --samples 200`, then `bin/germid mc FILE`) | the layout, `benches/cmut_amp_offset.sp` | `build/mc/`, the offset's mean and sigma with 95 % bounds in `build/mc/mc.md` |
| `make gds` | the leaf arrays and the layout | `build/gds/CELL.gds` for the own layout checks |
| `make ring-check`, `make wide-metal-check` | `build/gds/*.gds` | the reports of `checks/ring_continuity.py` and `checks/wide_metal.py` in `build/checks/` (`doc/checks.md`) |
| `signoff run signoff/bootstrap_sh.toml` | bootstrap_sh's netlist, layout and `benches/bootstrap_sh_*`, on the C extraction, with the faults | `build/signoff/bootstrap_sh/` |
| `make signoff-full-sh` (`signoff run signoff/bootstrap_sh_full.toml`) | the same at the full grid of 63 conditions, SFDR at 28, without faults | `build/signoff/bootstrap_sh_full/`, its table in `doc/signoff/bootstrap_sh_full.md` |
| `make sfdr-plot` | the short form's `spectrum.txt` at tt | `doc/bootstrap_sh_spectrum.png` (gnuplot) |
| `make predict` (`bin/germid predict cmut_amp [--cases]`) | the sizing, signoff's values and extracted netlist of it, `tests/cases/predict/` | `build/cmut_amp/prediction.csv`, the sizing cases under `build/predict/`, the wiring of each node against its estimate, and each miss |
| `bin/germid worst FILE LIMITS` | predictions or signoff's `spec/values.csv` | the worst condition of each row and its margin |
| `bin/germid wiring FILE [NET ...]` | an extracted netlist, RC or C only | the wiring capacitance of each net to everything else, in fF |
| `bin/germid help` | | the usage |

The tables span VGS from 0 to 3.6 V (25 mV steps to 1.2 V, 50 mV above), VDS at 0.05, 0.1, 0.2, 0.35, 0.5, 0.7, 1.0, 1.3, 1.65, 2.0, 2.5, 3.0 and 3.6 V and VSB at 0, 0.6, 1.2, 1.8 and 2.4 V, for the single finger and for chains of 2, 4, 8 and 16 fingers. A lookup between grid points is linear along VGS, a monotone cubic in log VDS through the four nearest VDS points, and along VSB it compares the two neighbours at equal VGS − VTH, with vth a monotone cubic in sqrt(VSB + 0.9 V). id, id_w, gm, gds, gmb, sid and sfl are interpolated in their logarithm. A lookup off the grid stops with an error that names the device, the condition and the value. `tests/offgrid.test` compares 30 off-grid points of a fixed seed with direct ngspice runs (doc/germid.md).

A table counts as current only when it is whole: 31525 rows, the last at n_ser 16, VGS 3.6 V, VDS 3.6 V, VSB 2.4 V. `characterise` builds again any table that is not, and `size` stops on one with its path and the step to rerun. An interrupt (Ctrl-C, or SIGTERM to germid) stops make and every ngspice job under it, keeps each whole table and leaves no part file; the next `characterise` builds the rest.

`germid size` scores the candidates in as many worker processes as `nproc` gives, or JOBS; the chosen candidate does not depend on the count. The committed netlist and layout script are generated views: signoff's rebuilt check holds them equal to the fresh ones in `build/BLOCK/views`, and `make views` commits a new sizing's views.

`doc/germid.md` says how to add a block.

### A good result today

Most of the specification is still open, so a good run does not end in SIGNOFF PASS yet:

- `make` ends with `SIGNOFF OPEN` and exit 0 for the leaf cells and for the short form of cmut_amp: every item that fails stands on `signoff/pending`. `make signoff-full` ends the same way for the full grid.
- `make test` ends with a line like `611 passed, 3 failed` and exit 0: each failure is a listed miss, a `germid:test:NAME` row of `signoff/pending`.
- `.ci/run` installs the Debian packages it uses, runs both, prints the pending list and ends with the test line.

Only a last line of SIGNOFF PASS is signed off. On two cores (`taskset -c 0,1`, a clean clone of commit 43cfc81 with an empty HOME on 2026-12-25, other jobs on the other six cores) the whole `.ci/run` took 47 min 49 s, with 611 tests passed and 3 listed misses. `doc/ci.md` gives the time of each part beside the budget.

### Releases

A release is cut only from a commit on which `signoff run signoff/NAME_full.toml --release` passes for every block, and never while `signoff/pending` holds a row. CI runs only the short forms (`signoff/NAME.toml`), so a commit that passes CI is not yet a release. No commit is one today.

## Tools

| Tool | Use | Where it comes from |
|---|---|---|
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off | on PATH, installed with the machine |
| ngspice 45 | device runs and benches, with the kit's OSDI models | installed with the machine (`/usr/local/bin`); Debian 13 serves only 44.2 (package ngspice), which we do not use |
| Magic 8.3 | leaf-cell drawing, the amplifier's tiling and extraction | installed with the machine; Debian 13 serves no Magic |
| Netgen 1.5, KLayout | LVS and the kit's DRC deck, both run by signoff; KLayout's Python module (`$PYTHON_EXE`) draws the layout picture, and numpy in the same Python serves `doc/rc_network.py` and its test | installed with the machine; Debian's LVS package is netgen-lvs (its netgen is a mesh generator), which we do not use |
| IHP SG13G2 kit | models, `.spiceinit`, Magic tech and rule decks | under `$PDK_ROOT/ihp-sg13g2`; `PDK_ROOT` must be set |
| tclsh 8.6, tcllib, TclX | germid and its tests; TclX passes an interrupt to the jobs | Debian packages tcl, tcllib and tclx8.4 |
| python3 3.11 or newer | reading the limits files through tomllib | Debian package python3 |
| GNU make, patch | the flow, and signoff's planted faults | Debian packages make and patch |

Every ngspice run gets PDK=ihp-sg13g2, a copy of the kit's `.spiceinit` in its own folder and one thread. `.ci/run` installs the Debian packages above and stops if a tool installed with the machine is missing.

## Layout of the repository

| Folder | Contents |
|---|---|
| `bin/`, `lib/germid/` | the germid command and its Tcl package |
| `designs/` | the sizing description of each block |
| `netlists/` | netlists written by `germid netlist`, committed |
| `layout/` | Magic Tcl scripts written by `germid layout`, committed |
| `cells/` | leaf-cell drawing scripts, the `.mag` files they write, schematics and pitches |
| `benches/` | ngspice benches: `leaf_unit.sp` compares the extracted fingers and MIM unit with the kit devices, `cmut_amp_*` are the amplifier's (small, hd3, startup, offset), with their post script |
| `signoff/` | sign-off configurations, exact copies of the locked limits, and the pending list |
| `doc/` | design notes, the design review table, and the scripts of the layout picture, the full grid's table and the RC network study (`rc_network.py`, run with `$PYTHON_EXE`) |
| `tests/` | tcltest files, `cases/` written by us, `faults/` planted bugs |

The limits in `signoff/*.limits.toml` are exact copies of the locked files and are never edited here.
