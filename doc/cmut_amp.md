# cmut_amp

cmut_amp is the fully differential CMUT front-end amplifier of Bose and Mandal (A Fully Differential Amplifier with CMOS Feedback Biasing for sensing CMUT signals, section II), with both gate ladders hung from the outputs. An NMOS pair M1/M2 on the tail M5 drives the PMOS loads M3/M4. The inputs reach the gates through CIN1/CIN2. Each input gate is held by a diode-connected PMOS from its own output (MF3/MF4) and a nanoamp sink (MF1/MF2), and each load gate likewise (MF5/MF6 and MF7/MF8). CC holds the load gates at signal frequencies, and the triode PMOS MR between the outputs sets the output resistance.

The sinks copy the current of the diode MW, which a reference branch derives from IBIAS. MW1 (2/9.6 µm) mirrors MB and feeds the PMOS diode MWP (four 2/0.5 µm fingers), whose 2/8 µm mirror MWQ feeds MW. The two ratios of 1/16 and 1/64 bring the 10 µA of IBIAS down to about 10 nA.

## Pins

| Pin | Kind | Notes |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V |
| VSS | supply | ground and substrate |
| INP, INN | input | bottom plates of CIN1 and CIN2, DC between VSS and VDD |
| OUTP, OUTN | output | 100 fF load on each in every bench |
| IBIAS | input | 10 µA sunk into MB, counted in the supply current |

INP and INN must never carry the CMUT bias. CIN is a MIM capacitor whose breakdown voltage is 15 V at the least, and the process specification gives it no operating rating (SG13G2 Process Specification, section 2.12). A biased CMUT electrode is therefore joined through an external high-voltage capacitor, or the bias goes to the far electrode.

## Sizing

`germid size cmut_amp` on 2026-12-24 searched 1120 candidates at the 45 conditions and chose candidate 555. Every device is built of the leaf fingers, npar chains of nser fingers.

| Device | Cell | npar × nser | W/L (µm) |
|---|---|---|---|
| M1, M2 | hvn_finger | 48 × 1 | 96/0.6 |
| M3, M4 | hvp_finger | 10 × 1 | 20/0.5 |
| M5 | hvn_finger | 32 × 2 | 64/1.2 |
| MB | hvn_finger | 2 × 2 | 4/1.2 |
| MW1, MW, MF1, MF2, MF7, MF8 | hvn_finger | 1 × 16 | 2/9.6 |
| MWP | hvp_finger | 4 × 1 | 8/0.5 |
| MWQ | hvp_finger | 1 × 16 | 2/8 |
| MF3 to MF6 | hvp_finger | 4 × 1 | 8/0.5, each well on its output |
| MR | hvp_finger | 1 × 16 | 2/8, gate on VSS, well on VDD |
| CIN1, CIN2 | cmim_unit | 64 units | 9.70 pF |
| CC | cmim_unit | two halves of 2 units | 0.61 pF |

The predicted worst condition of each row, from `germid worst` on that run's predictions, is given below. These are schematic predictions with estimated wiring, not signed-off figures.

| Row | Limit | Worst | Condition |
|---|---|---|---|
| gain_10mhz | ≥ 20 dB | 24.05 dB | ff, 3.6 V, 125 °C |
| f_upper | ≥ 25 MHz | 30.28 MHz | ss, 3.0 V, 125 °C |
| f_lower | ≤ 1 MHz | 0.311 MHz | ss, 3.0 V, −40 °C |
| noise | ≤ 40 µV | 31.76 µV | ss, 3.0 V, 125 °C |
| hd3 | ≤ −30 dBc | −53.1 dBc | ff, 3.6 V, −40 °C |
| idd | ≤ 220 µA | 167.2 µA | ff, 3.6 V, 125 °C |

The tightest headroom is that of the loads, 23 mV beyond Vdsat3 plus 100 mV at ff, 3.6 V, −40 °C. The HD3 figure is the input pair's third-order term alone. The output swing is held separately by the rectified headroom of MF5, which leaves 68 mV at ss, 3.3 V, −40 °C. The hd3 bench reads 5 to 6 dB worse than this prediction (below), so the pair's term alone is optimistic. germid does not predict the settle row; the start-up bench measures it.

Quartering the input pair leaves 21.44 dB at ff, 3.6 V, 125 °C, over the gain row, because the Miller load on CIN falls with the width. signoff's run of the input_pair fault (`tests/faults/input_pair.patch`, 12 of 48 fingers in M1 and M2) gave 21.18 dB there on the schematic on 2026-12-24, so the fault passes, and it stands in `signoff/pending` with that analysis. The noise_square fault passes `germid predict` too: dropping the square lowers the prediction of wide_load by about 24 %, which leaves it 17 % under ngspice, inside the 25 % tolerance, because the unpatched noise reads 9 % high.

## Benches

Each bench is a plain ngspice deck in `benches/` that signoff runs from `signoff/cmut_amp.toml`. Every deck includes `netlists/cmut_amp.nodeset`, the DC point that `germid netlist` writes from the prediction at tt, 3.3 V, 27 °C as offsets from VDD, and `benches/cmut_amp_fixture.inc`: IBIAS drawn from VDD, the inputs driven in balance about VDD/2, and 100 fF on each output. After its op each deck writes the source-gate drops of MF3 to MF6 to dc.txt and its figures to figures.txt. `benches/cmut_amp_post.tcl` then prints no figure unless every drop is at least 80 mV, half the least predicted drop, so a run on a wrong DC point fails (design review, D1).

| Bench | Analysis | Figures | One condition on two cores |
|---|---|---|---|
| op | op | idd_ua, diode_vsg_v | 2.6 s |
| gain | AC at 10 MHz alone, floored at 1e-12 V/V | gain_10mhz_db | 4.6 s |
| band | AC, 20 points a decade from 100 Hz to 10 GHz | f_upper_mhz, f_lower_mhz | 4.9 s |
| noise | noise, 40 points a decade from 1 to 15 MHz | noise_uv | 4.4 s |
| hd3 | transient, 10 + 2 periods at 50 steps, KLU; our DFT | hd3_dbc | 7.7 s |
| startup | VDD ramp from 0 V in 10 µs, 250 µs under uic | settle_us | 16.2 s (tt, 3.0 V, −40 °C) |
| offset | op with mismatch, 40 samples | offset_mv | 64 s for the 40 |

The times are `taskset -c 0,1 signoff sim signoff/cmut_amp.toml BENCH --schematic --corner tt --at vdd=3.3 --at temp=27` on 2026-12-24, and the whole offset run. 20 points a decade move f_lower by 0.06 % from 40; the noise needs 40, where 20 read 2.6 % low and 80 agreed within 0.02 %. `doc/cmut_amp_hd3.md` holds the study of periods and steps, and `doc/cmut_amp_startup.md` the start-up bench and its convergence settings.

## Schematic sign-off

`taskset -c 0,1 signoff run signoff/cmut_amp.toml` on 2026-12-24 ran every row at its conditions on the schematic of candidate 555 in 18 min 35 s. Every row holds on the schematic; each stays open in `signoff/pending` until it is met after extraction. The predicted column is `germid worst` on the predictions of the same sizing.

| Row | Limit | Predicted worst | Simulated worst |
|---|---|---|---|
| gain_10mhz | ≥ 20 dB | 24.05 dB, ff, 3.6 V, 125 °C | 23.82 dB, ff, 3.6 V, 125 °C |
| f_upper | ≥ 25 MHz | 30.28 MHz, ss, 3.0 V, 125 °C | 42.54 MHz, ss, 3.0 V, 125 °C |
| f_lower | ≤ 1 MHz | 0.311 MHz, ss, 3.0 V, −40 °C | 0.332 MHz, ss, 3.0 V, −40 °C |
| noise | ≤ 40 µV | 31.76 µV, ss, 3.0 V, 125 °C | 26.45 µV, ss, 3.0 V, 125 °C |
| hd3 | ≤ −30 dBc | −53.1 dBc, ff, 3.6 V, −40 °C | −47.7 dBc, ss, 3.0 V, −40 °C |
| idd | ≤ 220 µA | 167.2 µA, ff, 3.6 V, 125 °C | 186.9 µA, ff, 3.6 V, −40 °C |
| settle | ≤ 200 µs | not predicted | 21.49 µs, ss, 3.0 V, −40 °C |
| diode_vsg (own) | ≥ 0.0839 V | 0.168 V, ff, 3.0 V, 125 °C | 0.165 V, ff, 3.0 V, 125 °C |
| offset (stretch) | σ ≤ 15 mV | not predicted | σ 3.10 mV, tt, 40 samples |

germid's noise is high and its upper corner, supply current and HD3 low or optimistic by the amounts that the design review's second simulation found; `germid predict` below gives the differences, and the model corrections are the next step.

## Prediction check

`germid predict cmut_amp` (`make predict`) evaluates germid's equations on the committed sizing at the 45 conditions and compares them with the values of signoff's run of the same netlist. It also sizes each case in `tests/cases/predict/` into a root of its own under `build/predict/` and runs the gain, band, noise and op benches on it with `signoff sim` at the five corners, 3.3 V and 27 °C. Gain must lie within 1.5 dB, noise within 25 % and f_lower within a factor of 1.5; f_upper, HD3 and IDD are printed without a tolerance. A miss prints as `germid:predict:SIZING:FIGURE:CONDITION` with both values, and one not in `signoff/pending` fails the run. The comparisons go to `build/cmut_amp/prediction.csv`.

The cases push gm3/gm1 up towards 2, where the load's share of the noise is large:

| Case | input / tail / load fingers | gm3/gm1 at tt, 3.3 V, 27 °C |
|---|---|---|
| narrow_pair | 8 / 32 / 40 | 1.02 |
| narrower_pair | 4 / 32 / 60 | 1.64 |
| wide_load | 4 / 32 / 80 | 1.82 |

The run on 2026-12-24 (`bin/germid predict cmut_amp` on the values of `.ci/run` on a clean clone the same day) found no miss in 345 comparisons. Prediction minus simulation, least and greatest over the conditions of each sizing:

| Figure | cmut_amp, 45 conditions | narrow_pair | narrower_pair | wide_load |
|---|---|---|---|---|
| gain_10mhz | −0.14 dB (ff, 3.3 V, −40 °C) to +0.47 dB (sf, 3.0 V, 27 °C) | +0.49 to +0.62 dB | +0.87 to +1.01 dB | +1.30 to +1.45 dB |
| noise | +17.9 % (ff, 3.0 V, −40 °C) to +23.7 % (fs, 3.3 V, −40 °C) | +11.7 to +12.6 % | +9.2 to +9.8 % | +8.8 to +9.4 % |
| f_lower | −11.1 % (ff, 3.6 V, −40 °C) to −3.9 % (ss, 3.0 V, 27 °C) | −10.2 to −8.7 % | −6.0 to −4.2 % | −0.7 to +1.6 % |
| f_upper | −31.6 % (ss, 3.6 V, −40 °C) to −27.8 % (sf, 3.6 V, 125 °C) | −32.4 to −31.8 % | −33.4 to −33.0 % | −36.1 to −35.5 % |
| hd3 | −11.8 dB (sf, 3.0 V, 125 °C) to −3.9 dB (ff, 3.6 V, −40 °C) | not run | not run | not run |
| idd | −11.4 % (ff, 3.6 V, −40 °C) to −4.5 % (ss, 3.0 V, 125 °C) | −8.5 to −7.0 % | −8.3 to −6.7 % | −8.4 to −6.8 % |

The committed noise sits 1.3 points under its 25 % tolerance at fs, 3.3 V, −40 °C. The sizing cases leave hd3 to the committed sizing, to keep CI inside its time.


## Driving the sample-and-hold

The amplifier cannot drive bootstrap_sh directly. `tests/channel.test` loads each output with 1.1 pF (CH and its wiring) at tt, 3.3 V, 27 °C and finds a time constant of 13.9 ns where 2.7 ns settles a step to 1 % in the 12.5 ns track phase, at a common mode of 2.75 V where bootstrap_sh takes 1.25 to 2.05 V. A level-shifting buffer between the blocks, with its own supply budget, is not designed yet, and the case stands in `signoff/pending` as a failing test.
