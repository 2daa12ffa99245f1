# CI time

`.ci/run` installs its Debian packages, characterises the devices, runs the tests, builds every view from source, runs the own layout checks and runs the short forms of the sign-off. At its end it prints the wall time of each part. The table gives that time for a clean clone of commit 43cfc81, the first with the layout of bootstrap_sh, with an empty HOME on two cores (`taskset -c 0,1 .ci/run`, 2026-12-25, 17:41 to 18:29 UTC), beside the budget of the plan (germid architecture, Budgets). `make signoff-full-sh` ran on cores 2 to 7 at the same time. The run ended with 611 tests passed and 3 listed misses, and exit 0.

| Part of `.ci/run` | What it runs | Budget | Two cores |
|---|---|---|---|
| make characterise | 30 table jobs from scratch | 5 min (install and characterise) | 5.9 min |
| make test | the tcltest files, with the hd3 reference, the off-grid points, the RC network study, the shorted-output stand-in and the short SFDR records of the sink_starved stand-in | 6 min (tests, own checks, prediction cases), with the next three rows | 4.9 min |
| make ring-check, make wide-metal-check | the own layout checks on the GDS of the leaf arrays and both blocks | | 0.2 min |
| germid predict --cases | the small deck on the sizing cases at five corners | | 0.9 min |
| make cells netlist layout | the leaf cells, `germid size` of both blocks in two workers, the netlists, both layout scripts and Magic's tiling | 5 min | 7.2 min |
| signoff leaf_cells | DRC, LVS and extraction of 14 cells, 12 pitch faults | 2 min | 2.1 min |
| signoff cmut_amp | short form on the RC extraction: spec 346 s, faults 118 s, DRC, LVS and extraction 23 s | 10 min, and 5 min for the faults | 7.8 min |
| make predict | the committed sizing against the short form, and the wiring of the extraction | | 0.3 min |
| signoff bootstrap_sh | short form on the C extraction: DRC, LVS and extraction 13 s, stress, supply and input at 6 conditions and one SFDR run (spec 944 s), faults 177 s | 12 min | 18.7 min |
| signoff channel | not built yet | 12 min | |
| whole run | | 59 min | 47.8 min |

The spec and faults times are signoff's own count; the rest are `.ci/run`'s.

- The other jobs on the machine slowed every part. The same script took 50.3 min on commit 781c2e6 (schematic sign-off of bootstrap_sh, with a layout job besides the full grid) and 36.6 min on commit 3f005da (before the SFDR bench), against 21.1 min for commit 1b17d82 with less load and without the sample-and-hold.
- The sample-and-hold runs 6.7 minutes over its share. One SFDR run at tt on the schematic takes 11.8 min alone on two cores (`doc/bootstrap_sh_benches.md`, Run times), because 1040 clock periods need trtol 0.1 to hold the third harmonic within 0.03 dB. It runs on one core while the other takes the 18 runs of the three other benches. The sink_starved fault costs nothing in signoff, which does not judge the stretch row, and its stand-in tests take 1.5 min in make test.
- The sizing and layout of both blocks now share make cells netlist layout, 2.2 minutes over its share.
- The channel is not built, so 12 of the 59 minutes are not measured. Under today's load 11.2 minutes are left for it.
