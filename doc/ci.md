# CI time

`.ci/run` installs its Debian packages, characterises the devices, runs the tests, builds every view from source and runs the short forms of the sign-off. At its end it prints the wall time of each part. The table gives that time for a clean clone of commit caf4c9c with an empty HOME on two cores (`taskset -c 0,1 .ci/run`, 2026-12-25, 04:34 to 05:08 UTC), beside the budget of the plan (germid architecture, Budgets). The run ended with 362 tests passed and 4 listed misses, and exit 0.

| Part of `.ci/run` | What it runs | Budget | Two cores |
|---|---|---|---|
| make characterise | 30 table jobs from scratch | 5 min (install and characterise) | 6.6 min |
| make test | the tcltest files, with the hd3 reference, the off-grid points and the shorted-output stand-in | 6 min (tests, own checks, prediction cases), with the next row | 7.1 min |
| germid predict --cases | the small deck on the three sizing cases at five corners | | 1.7 min |
| make cells netlist layout | the leaf cells, `germid size` in two workers, the netlist, the layout script and Magic's tiling | 5 min | 6.7 min |
| signoff leaf_cells | DRC, LVS and extraction of 14 cells, 12 pitch faults | 2 min | 2.1 min |
| signoff cmut_amp | short form on the C extraction: spec 283 s, faults 275 s, DRC, LVS and extraction 17 s | 10 min, and 5 min for the faults | 9.3 min |
| make predict | the committed sizing against the short form | | 0.4 min |
| signoff bootstrap_sh | not built yet | 12 min | |
| signoff channel | not built yet | 12 min | |
| whole run | | 59 min | 33.8 min |

The spec and faults times are signoff's own count; the rest are `.ci/run`'s.

- Characterisation and sizing run 1.6 and 1.7 minutes over their shares, and the tests with the sizing cases 2.8 minutes over theirs. The sign-off of cmut_amp is 5.7 minutes under its 15.
- The amplifier still signs off on the C extraction (`germid:study:rc_transient` in `signoff/pending`), so the RC netlist's cost, which the plan puts at 2,000 to 2,300 core-seconds for this block, is not in the table.
- The sample-and-hold and the channel are not built, so 24 of the 59 minutes are not measured.

The first clean-clone run of the same day (commit 1e3fcb7, 33.2 minutes) broke two test files, which read the sizing's conditions from the short form's limits; the table above is from the run after that fix.
