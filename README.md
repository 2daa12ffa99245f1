# germid

germid sizes analog front ends on the 3.3 V devices of IHP SG13G2 (sg13_hv_nmos, sg13_hv_pmos and cap_cmim). It characterises the devices with ngspice, sizes a block from its design equations, writes the netlist and a Magic Tcl script that tiles our hand-drawn leaf cells, and hands the block to sign-off. We prove it on a CMUT front-end amplifier (cmut_amp) and the bootstrapped sample-and-hold after it (bootstrap_sh).

So far the leaf cells (`cells/README.md`), the device tables, and the sizing and netlist of cmut_amp (`doc/cmut_amp.md`) are built. The open items stand in `signoff/pending`.

## Set-up and use

On a fresh machine with the tools below, two commands do all the work:

```
make          # characterises the devices, sizes cmut_amp, writes its netlist, signs off the leaf cells
make test     # runs the tests, ending with "N passed, N failed"
```

The steps can also be run alone.

| Command | Reads | Writes |
|---|---|---|
| `make characterise` (`bin/germid characterise`) | the kit's models | `build/tables/DEVICE/CORNER_TEMP.csv` |
| `make size` (`bin/germid size cmut_amp`) | the tables, `designs/cmut_amp.tcl`, `signoff/cmut_amp.limits.toml` | `build/cmut_amp/sizing.tcl`, `predicted.csv` |
| `make netlist` (`bin/germid netlist cmut_amp`) | the sizing | `netlists/cmut_amp.spice` |
| `bin/germid worst FILE LIMITS` | predictions or signoff's `spec/values.csv` | the worst condition of each row and its margin |

The tables span VGS from 0 to 3.6 V (25 mV steps to 1.2 V, 50 mV above), VDS at 0.05, 0.2, 0.5, 1.0, 1.65, 2.5, 3.0 and 3.6 V and VSB at 0, 0.6, 1.2, 1.8 and 2.4 V, for the single finger and for chains of 2, 4, 8 and 16 fingers. A lookup between grid points is interpolated along each axis in turn, in the logarithm for id, id_w, gm, gds, gmb, sid and sfl and linearly for the rest, and a lookup off the grid stops with an error that names the device, the condition and the value.

`.ci/run` installs the Debian packages it uses, runs both and prints the pending list.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 | device runs and benches, with the kit's OSDI models |
| Magic 8.3 | leaf-cell drawing and extraction |
| netgen, KLayout | LVS and the kit's DRC deck, both run by signoff |
| tclsh 8.6 with tcllib | germid and its tests (Debian packages tcl and tcllib) |
| python3 3.11 or newer | reading the limits files through tomllib |
| GNU make, patch | the flow, and signoff's planted faults (Debian packages make and patch) |

The kit is IHP SG13G2 under `$PDK_ROOT/ihp-sg13g2`. Every ngspice run gets PDK=ihp-sg13g2, a copy of the kit's `.spiceinit` in its own folder and one thread.

Every package the project names is served by Debian's archive, so nothing stands in for another.

## Layout of the repository

| Folder | Contents |
|---|---|
| `bin/`, `lib/germid/` | the germid command and its Tcl package |
| `designs/` | the sizing description of each block |
| `netlists/` | netlists written by `germid netlist`, committed |
| `cells/` | leaf-cell drawing scripts, the `.mag` files they write, schematics and pitches |
| `benches/` | ngspice benches; `leaf_unit.sp` compares the extracted fingers and MIM unit with the kit devices |
| `signoff/` | sign-off configurations, exact copies of the locked limits, and the pending list |
| `doc/` | design notes and the design review table |
| `tests/` | tcltest files, `cases/` written by us, `faults/` planted bugs |

The limits in `signoff/*.limits.toml` are exact copies of the locked files and are never edited here.
