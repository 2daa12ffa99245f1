# cmut_amp start-up bench

The startup bench holds the settle row. After a 10 µs ramp of VDD from 0 V, without nodesets and with the 10 µA of IBIAS present from the start of the ramp, the output common mode (v(outp) + v(outn)) / 2 must come within 20 mV of its DC value no later than 200 µs from the start of the ramp. The row runs at 3.0 and 3.6 V and at −40 and 125 °C at every corner, which makes 20 conditions.

`benches/cmut_amp_startup.sp` uses the fixture of the other cmut_amp decks. VDD is `dc {vdd} pwl(0 0 10u {vdd})` and VIN stays at 0 V. The deck runs two analyses:

- An op with the nodesets of germid's predicted point. It prints the four feedback diode drops to dc.txt, as the op deck does, and adds the op's common mode as vcm_dc.
- A 250 µs transient with uic, so every node starts at 0 V. ngspice chooses its own steps, and the common mode is written to startup.txt with wrdata.

The deck writes an empty figures.txt because the post script requires one. `tclsh benches/cmut_amp_post.tcl settle 0.02` first makes the usual DC check of dc.txt and then prints settle_us.

| File | Written by | Holds |
|---|---|---|
| dc.txt | op | vsg_mf3 to vsg_mf6, vcm_dc |
| startup.txt | tran | time and vcm at every accepted step |
| figures.txt | deck | nothing, settle_us is added by the post script |

## Measurement

`::germid::bench::settle WAVE DC BAND` finds the last point of the record that lies more than BAND from DC. The settle time is where the line from that point to the next one crosses the band edge, returned in µs. The measurement fails when the record ends outside the band or never leaves it, since a start-up that starts settled comes from a broken run. It also fails on a missing, empty or garbled record and on a time that does not rise.

`tests/settle.test` checks the measurement on hand-written records with hand-computed crossings, in both senses, with a second excursion and at 19.9 and 20.1 mV from DC at the end. It also ramps an RC of 20 µs like the bench. Its closed form gives 105.42 µs, and the measurement of the ngspice run gives 105.42 µs.

## Results

The table is from the startup step of `taskset -c 2-7 signoff run signoff/cmut_amp.toml` on 2026-12-24 at 15:07 UTC, on the schematic of candidate 963, with method=gear. Every condition meets the row, and the worst is 21.34 µs at ss, 3.0 V, −40 °C. On candidate 555 with trapezoidal integration (`taskset -c 2,3 signoff sim signoff/cmut_amp.toml startup --schematic`, 07:20 UTC) the worst was 21.49 µs at the same condition.

| Corner | 3.0 V, −40 °C | 3.6 V, −40 °C | 3.0 V, 125 °C | 3.6 V, 125 °C |
|---|---|---|---|---|
| tt | 19.53 µs | 18.70 µs | 13.28 µs | 12.73 µs |
| ss | 21.34 µs | 20.36 µs | 14.71 µs | 14.12 µs |
| ff | 17.71 µs | 16.94 µs | 11.75 µs | 11.24 µs |
| sf | 19.84 µs | 19.02 µs | 13.68 µs | 13.15 µs |
| fs | 19.17 µs | 18.32 µs | 12.84 µs | 12.28 µs |

The settle time includes the 10 µs ramp, so the common mode reaches its band 1.2 to 11.3 µs after VDD stops rising. In every run the record ends within 0.04 mV of vcm_dc, so the ramp reaches the point that the op finds with the nodesets.

## Run time

Each run is one ngspice thread and keeps about 2560 time points. We timed the commands below on cores 6 and 7 on 2026-12-24, on candidate 963 with method=gear.

| Command | Wall time |
|---|---|
| `taskset -c 6,7 signoff sim signoff/cmut_amp.toml startup --schematic --corner ss --at vdd=3.0 --at temp=-40` at 15:20 UTC | 14.9 s |
| `taskset -c 6,7 signoff sim signoff/cmut_amp.toml startup --schematic --corner ff --at vdd=3.6 --at temp=125` at 15:21 UTC | 10.1 s |
| `taskset -c 6,7 signoff sim signoff/cmut_amp.toml startup --schematic --corner tt --at vdd=3.0 --at temp=-40` at 15:21 UTC | 17.8 s |
| `taskset -c 6,7 signoff sim signoff/cmut_amp.toml startup --schematic`, all 20 conditions, at 15:21 UTC | 152.0 s |

## Nodesets under uic

ngspice loads the .nodeset values as the starting state of a uic transient. A 1 kΩ and 1 nF test with a nodeset of 0.7 V started its transient at 0.7 V. The deck therefore includes `netlists/cmut_amp.ic`, which `germid netlist` writes beside the nodeset and which gives every nodeset node 0 V; the op ignores .ic. Without its .ic line, the RC deck of `tests/settle.test` settles at 78.1 µs instead of 105.4 µs.

## Convergence of the ramp

The first microseconds of the ramp end on "timestep too small" at many conditions unless reltol is tightened and the steps are held short. The deck sets reltol to 1e-4 and runs `tran 10n 250u 0 200n uic`. We found these settings with copies of the signoff deck cut to 20 µs and run at all 20 conditions on 2026-12-24.

| reltol | tstep | tmax | Conditions that failed |
|---|---|---|---|
| 1e-3 | 10 ns | 100 ns | 9 of 20 |
| 1e-4 | 5, 10 or 20 ns | 50, 100 or 200 ns | none of 20 in each of the nine |
| 1e-4 | 1 ns | 100 ns | 4 of 20 |
| 1e-4 | 100 ns | 100 ns | 5 of 20 |
| 1e-4 | 10 ns | 500 ns | 10 of 20 |
| 1e-4 | 100 ns | 1 µs | 11 of 20 |

Those trials ran on candidate 555 with trapezoidal integration. On candidate 963, chosen after the model's noise, tail current and output pole corrections, the same deck failed at fs, 3.0 V, −40 °C on "timestep too small" at node ibias at 7.2 ns. We ran the 20 conditions of candidate 963 again on 2026-12-24 with full-length copies of the signoff deck, one ngspice thread each, with the kit's .spiceinit beside each deck:

| Change to the deck | Conditions that failed | Settle time against the deck as it was, read as the last point outside 20 mV of the last value |
|---|---|---|
| none (trapezoidal, 10 ns, 100 ns) | 1 of 20: fs, 3.0 V, −40 °C | reference |
| method=gear | none of 20 | within 0.08 µs at the 19 others |
| tstep 5 ns, tmax 50 ns | none of 20 | within 0.08 µs; 26.6 s against 20.0 s for gear at fs, 3.0 V, −40 °C, six runs at once |
| tstep 20 ns, tmax 200 ns | 1 of 20: sf, 3.6 V, −40 °C | within 0.2 µs |
| IB ramped with VDD | fs, 3.0 V, −40 °C still failed | not run further |

The deck now sets method=gear as well as reltol 1e-4. `taskset -c 4,5 signoff sim signoff/cmut_amp.toml startup --schematic` then met the row at all 20 conditions, worst 21.34 µs at ss, 3.0 V, −40 °C.

Once the rows ran on the extracted layout, `taskset -c 6,7 signoff sim` of a copy of the deck with tmax 200 ns ran all 20 conditions of candidate 963 on 2026-12-24 and settled within 0.03 µs of the sign-off run with 100 ns (worst 16.01 µs against 15.99 µs at ss, 3.0 V, −40 °C). One condition took 17.5 s against 22.6 s, so the deck ran with tmax 200 ns until candidate 171.

Signoff's RC extraction is not the same from run to run. Three short-form `signoff sim signoff/cmut_amp.toml startup` runs of candidate 171 on 2026-12-25 gave three netlists that differ in which piece of a net each device and capacitor joins, and a `make signoff-full` on commit 02b323b ended at ff, 3.6 V, −40 °C on "timestep too small" at node ibias at 4.03 µs, where the same condition had run before. We copied the signoff deck of each of the three extractions to every one of the 20 conditions and ran them with one ngspice thread each and the kit's .spiceinit beside each deck (2026-12-25, 12:12 to 12:37 UTC):

| Deck | Extraction | Conditions that failed |
|---|---|---|
| tstep 10 ns, tmax 200 ns | first | tt, 3.6 V, −40 °C at 4.20 µs, of the 10 conditions at −40 °C that were run |
| tstep 10 ns, tmax 200 ns | second | tt, 3.6 V, −40 °C at 4.18 µs |
| tstep 10 ns, tmax 200 ns | third | none at tt, 3.6 V, −40 °C, the only condition run |
| tstep 5 ns, tmax 200 ns | first | tt, 3.6 V, −40 °C at 4.18 µs |
| tstep 10 ns, tmax 100 ns | first | none at tt, 3.6 V, −40 °C |
| tstep 5 ns, tmax 100 ns | each of the three | none of 20 |

Shuffling the order of the elements in the first extraction's netlist (five orders) did not change any outcome, so the topology of the pieces matters and the element order does not. To see how much room each deck has, we also ramped IB with VDD, which starts the bias node with no current. That made the start harder rather than easier. With tstep 10 ns and tmax 200 ns it failed at fs, 3.0 V, −40 °C (4 of 5 orders) and at sf, 3.6 V, −40 °C (5 of 5). With tstep 10 ns and tmax 100 ns fs, 3.0 V, −40 °C still failed, and with tstep 5 ns and tmax 200 ns sf, 3.6 V, −40 °C still failed. With tstep 5 ns and tmax 100 ns both ran.

The deck therefore runs `tran 5n 250u 0 100n uic`, and IB stays the fixture's 10 µA from the start. On the three extractions the 20 settle times agree within 0.005 µs of each other, and the worst, 16.39 µs at ss, 3.0 V, −40 °C, is 0.03 µs under the 16.43 µs of the tmax 200 ns deck. Alone on cores 0 and 1 that condition took 56.9 s against 33.1 s before.

Every failure named node ibias. In one failing trial, which also ramped VCM and IB, removing the MW1 stack from a copy of the netlist let the run through. We suspect the 16-finger stacks near zero bias, but the cause is not settled. The short steps do not limit the measurement. A rerun at ss, 3.0 V, −40 °C with tstep 5 ns and tmax 20 ns gave 21.475 µs against 21.493 µs.

Note that the fixture's VCM and IB are constant sources. From the first time point, the inputs therefore sit at vdd/2 and IBIAS carries its full 10 µA while VDD is still near 0 V. The input step reaches G1 and G2 through CIN, and at ss, 3.0 V, −40 °C the common mode is already 0.52 V at 0.1 ns.
