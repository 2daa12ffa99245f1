# CI time

`.ci/run` installs its Debian packages, characterises the devices, runs the tests, builds every view from source and runs the short forms of the sign-off. At its end it prints the wall time of each part. The table gives that time for a clean clone of commit 1b17d82 with an empty HOME on two cores (`taskset -c 0,1 .ci/run`, 2026-12-25, 12:42 to 13:03 UTC), beside the budget of the plan (germid architecture, Budgets). `make signoff-full` and other ngspice runs used cores 2 to 7 at the same time. The run ended with 441 tests passed and 3 listed misses, and exit 0.

| Part of `.ci/run` | What it runs | Budget | Two cores |
|---|---|---|---|
| make characterise | 30 table jobs from scratch | 5 min (install and characterise) | 5.7 min |
| make test | the tcltest files, with the hd3 reference, the off-grid points, the RC network study and the shorted-output stand-in | 6 min (tests, own checks, prediction cases), with the next row | 3.1 min |
| germid predict --cases | the small deck on the three sizing cases at five corners | | 0.4 min |
| make cells netlist layout | the leaf cells, `germid size` in two workers, the netlist, the layout script and Magic's tiling | 5 min | 5.0 min |
| signoff leaf_cells | DRC, LVS and extraction of 14 cells, 12 pitch faults | 2 min | 1.6 min |
| signoff cmut_amp | short form on the RC extraction: spec 255 s, faults 45 s, DRC, LVS and extraction 17 s | 10 min, and 5 min for the faults | 5.0 min |
| make predict | the committed sizing against the short form, and the wiring of the extraction | | 0.2 min |
| signoff bootstrap_sh | not built yet | 12 min | |
| signoff channel | not built yet | 12 min | |
| whole run | | 59 min | 21.1 min |

The spec and faults times are signoff's own count; the rest are `.ci/run`'s.

- Characterisation runs 0.7 minutes over its share, 0.4 minutes more than on commit d6742ab, before the −40 °C sweeps moved to a tighter vntol (`doc/germid.md`). The sizing now fits its share, and the tests with the sizing cases are 2.5 minutes under theirs.
- The amplifier signs off on signoff's RC extraction. Its short form with faults took 5.0 minutes against its 15. The spec part took 255 s against 195 s on commit d6742ab. The start-up deck's 5 ns steps (`doc/cmut_amp_startup.md`, Convergence of the ramp) take 60 s at tt alone, where the older deck took 33 s.
- The sample-and-hold and the channel are not built, so 24 of the 59 minutes are not measured.
