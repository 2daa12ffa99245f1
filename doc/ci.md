# CI time

`.ci/run` installs its Debian packages, characterises the devices, runs the tests, builds every view from source and runs the short forms of the sign-off. At its end it prints the wall time of each part. The table gives that time for a clean clone of commit d6742ab with an empty HOME on two cores (`taskset -c 0,1 .ci/run`, 2026-12-25, 07:58 to 08:19 UTC), beside the budget of the plan (germid architecture, Budgets). `make signoff-full` ran on cores 2 to 7 during its first 7 minutes. The run ended with 379 tests passed and 4 listed misses, and exit 0.

| Part of `.ci/run` | What it runs | Budget | Two cores |
|---|---|---|---|
| make characterise | 30 table jobs from scratch | 5 min (install and characterise) | 5.3 min |
| make test | the tcltest files, with the hd3 reference, the off-grid points, the RC network study and the shorted-output stand-in | 6 min (tests, own checks, prediction cases), with the next row | 3.3 min |
| germid predict --cases | the small deck on the three sizing cases at five corners | | 0.5 min |
| make cells netlist layout | the leaf cells, `germid size` in two workers, the netlist, the layout script and Magic's tiling | 5 min | 5.5 min |
| signoff leaf_cells | DRC, LVS and extraction of 14 cells, 12 pitch faults | 2 min | 1.8 min |
| signoff cmut_amp | short form on the RC extraction: spec 195 s, faults 62 s, DRC, LVS and extraction 25 s | 10 min, and 5 min for the faults | 4.3 min |
| make predict | the committed sizing against the short form | | 0.3 min |
| signoff bootstrap_sh | not built yet | 12 min | |
| signoff channel | not built yet | 12 min | |
| whole run | | 59 min | 20.9 min |

The spec and faults times are signoff's own count; the rest are `.ci/run`'s.

- The sizing (make cells netlist layout) runs 0.5 minutes over its share and characterisation 0.3 minutes over its; the tests with the sizing cases are 2.2 minutes under theirs.
- The amplifier signs off on signoff's RC extraction. Its short form with faults took 4.3 minutes against its 15, where the C extraction took 9.3 minutes on commit caf4c9c. The nodeset of the stacks' inner nodes (`doc/cmut_amp.md`, Extraction) took most of its ops out of gmin stepping. The tests and the sizing cases use the same nodeset, and they also ran faster than on commit caf4c9c.
- The sample-and-hold and the channel are not built, so 24 of the 59 minutes are not measured.
