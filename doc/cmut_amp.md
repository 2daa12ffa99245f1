# cmut_amp

cmut_amp is the fully differential CMUT front-end amplifier of Bose and Mandal (A Fully Differential Amplifier with CMOS Feedback Biasing for sensing CMUT signals, section II), with both gate ladders hung from the outputs. An NMOS pair M1/M2 on the tail M5 drives the PMOS loads M3/M4. The inputs reach the gates through CIN1/CIN2. Each input gate is held by a diode-connected PMOS from its own output (MF3/MF4) and a nanoamp sink (MF1/MF2), and each load gate likewise (MF5/MF6 and MF7/MF8). CC holds the load gates at signal frequencies, and the triode PMOS MR between the outputs sets the output resistance.

The sinks copy the current of the diode MW, which a reference branch derives from IBIAS. MW1 (2/9.6 µm) mirrors MB and feeds the PMOS diode MWP (four 2/0.5 µm fingers), whose 2/8 µm mirror MWQ feeds MW. The two ratios of 1/16 and 1/64 bring the 10 µA of IBIAS down to about 10 nA.

## Pins

| Pin | Kind | DC level | Notes |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | |
| VSS | supply | 0 V | ground and substrate |
| INP, INN | input | set outside, between VSS and VDD | bottom plates of CIN1 and CIN2, VDD/2 in every bench |
| OUTP, OUTN | output | VDD − 0.67 to VDD − 0.44 V (2.77 V at tt, 3.3 V, 27 °C) | 100 fF load on each in every bench |
| IBIAS | input | 0.75 to 0.88 V (0.83 V at tt, 3.3 V, 27 °C) | 10 µA sunk into MB, counted in the supply current |

The DC levels are the op of the RC extraction of candidate 171 at tt, 3.3 V, 27 °C and at the 20 conditions of 3.0 and 3.6 V, −40 and 125 °C, every corner. The deck was a copy of signoff's startup deck of a short-form extraction with the op alone (2026-12-25, 12:52 UTC). The outputs sit nearest VDD at −40 °C and farthest from it at 125 °C, and the input gates G1 and G2 stay 0.17 to 0.59 V under them (1.96 to 2.79 V).

INP and INN must never carry the CMUT bias. CIN is a MIM capacitor whose breakdown voltage is 15 V at the least, and the process specification gives it no operating rating (SG13G2 Process Specification, section 2.12). A biased CMUT electrode is therefore joined through an external high-voltage capacitor, or the bias goes to the far electrode.

## Performance

The figures below are those of the RC extraction of candidate 171 over the full grid's 45 conditions (every corner at 3.0, 3.3 and 3.6 V and at −40, 27 and 125 °C, 100 fF on each output). Each is `germid worst build/signoff/cmut_amp_full/spec/values.csv signoff/cmut_amp_full.limits.toml` on the run of `make signoff-full` on commit 58eaa9a, which ended SIGNOFF PASS. The same grid run again on commit 24728f5 (`doc/signoff/cmut_amp_full.md`, with the plots below), after the layout writer took bootstrap_sh, gave the same worst figures and ended SIGNOFF PASS. The start-up row runs at the 20 conditions of 3.0 and 3.6 V and −40 and 125 °C, and the offset is the 200-sample study below.

| Row | Limit | Worst after extraction | Condition | Margin |
|---|---|---|---|---|
| gain_10mhz | ≥ 20 dB | 23.17 dB | ff, 3.6 V, 125 °C | 3.17 dB |
| f_upper | ≥ 25 MHz | 31.12 MHz | ss, 3.0 V, 125 °C | 6.12 MHz |
| f_lower | ≤ 1 MHz | 0.311 MHz | sf, 3.0 V, −40 °C | 0.689 MHz |
| noise, 1 to 15 MHz | ≤ 40 µV | 30.04 µV | ss, 3.0 V, 125 °C | 9.96 µV |
| hd3 | ≤ −30 dBc | −47.79 dBc | fs, 3.0 V, −40 °C | 17.79 dB |
| idd | ≤ 220 µA | 165.25 µA | ff, 3.6 V, −40 °C | 54.75 µA |
| settle | ≤ 200 µs | 16.39 µs | ss, 3.0 V, −40 °C | 183.6 µs |
| diode_vsg (own row) | ≥ 0.0839 V | 0.165 V | ff, 3.0 V, 125 °C | 0.081 V |
| offset (stretch) | σ ≤ 15 mV | σ 3.50 mV, 95 % bounds 3.19 to 3.88 mV | tt, 3.3 V, 27 °C, 200 samples | 11.12 mV on the upper bound |

The layout takes 47,372 µm² (245.5 × 193.0 µm, Layout).

![Differential gain at the worst conditions](cmut_amp_gain.png)

![Input-referred noise density](cmut_amp_noise.png)

`doc/cmut_amp_plots.tcl` draws both plots with gnuplot from the response.txt and noise.txt that the small bench of the same run wrote at the worst condition of each row and at tt, 3.3 V, 27 °C. `make signoff-full` draws them again after each run. The noise plot marks the flat density that would integrate to the 40 µV limit over 1 to 15 MHz (10.7 nV/√Hz). The density at the worst condition lies above that line only from 1.00 to 1.04 MHz, and its integral over the band is the 30.04 µV of the table.

### Offset

We ran the offset bench on the RC extraction with 200 fixed-seed mismatch samples at tt, 3.3 V, 27 °C (`taskset -c 0,1 make mc MC_JOBS=2` in a clean clone of commit 8f318f0, signoff seed 1, ngspice seeds 10001 to 10200, 2026-12-25 13:08 UTC, 122 s). `germid mc` gives the mean and the sample sigma of offset_mv with their 95 % confidence bounds, from Student's t for the mean and the chi-square distribution for the sigma.

| Figure | Value | 95 % bounds |
|---|---|---|
| Samples | 200 | |
| Mean offset | −0.058 mV | −0.546 to 0.430 mV |
| Offset sigma | 3.499 mV | 3.187 to 3.880 mV |

The upper bound of sigma is a quarter of the 15 mV limit, and the mean cannot be told from zero. CI's 40 samples give a sigma whose 95 % interval spans 0.82 to 1.28 times its value, so its 3.07 mV (Sign-off of the layout) lies inside this interval.

### Start-up and overload

After a 10 µs ramp of VDD from 0 V, with the 10 µA of IBIAS present from the start of the ramp, the output common mode comes within 20 mV of its DC value 9.9 to 16.4 µs from the start of the ramp, the latest at ss, 3.0 V, −40 °C (the full grid on commit 24728f5, `doc/signoff/cmut_amp_full.md`). An overload that lifts an input gate is pulled back by that gate's sink alone, because the feedback diode turns off. germid predicts 9.1 nA for the sink at ss, 3.0 V, −40 °C, the least of the 45 conditions, on 13.1 pF (CIN and the gate's own 1.3 pF), so a 0.1 V excursion takes about 145 µs to recover. No bench measures the overload recovery yet.

## Sizing

`germid size cmut_amp` on 2026-12-25 searched 1120 candidates at the 45 conditions with the wiring estimates of the new floorplan (Layout, Wiring estimates) and chose candidate 171. Every device is built of the leaf fingers, npar chains of nser fingers.

| Device | Cell | npar × nser | W/L (µm) |
|---|---|---|---|
| M1, M2 | hvn_finger | 40 × 1 | 80/0.6 |
| M3, M4 | hvp_finger | 10 × 1 | 20/0.5 |
| M5 | hvn_finger | 28 × 2 | 56/1.2 |
| MB | hvn_finger | 2 × 2 | 4/1.2 |
| MW1, MW, MF1, MF2, MF7, MF8 | hvn_finger | 1 × 16 | 2/9.6 |
| MWP | hvp_finger | 4 × 1 | 8/0.5 |
| MWQ | hvp_finger | 1 × 16 | 2/8 |
| MF3 to MF6 | hvp_finger | 4 × 1 | 8/0.5, MF3 and MF5 in one well on OUTN, MF4 and MF6 on OUTP |
| MR | hvp_finger | 1 × 16 | 2/8, gate on VSS, well on VDD |
| CIN1, CIN2 | cmim_unit | 78 units | 11.82 pF |
| CC | cmim_unit | two halves of 2 units | 0.61 pF |

The predicted worst condition of each row, from `germid worst` on that run's predictions, is given below. These are predictions with the estimated wiring, not signed-off figures.

| Row | Limit | Worst | Condition |
|---|---|---|---|
| gain_10mhz | ≥ 20 dB | 23.20 dB | ff, 3.6 V, 125 °C |
| f_upper | ≥ 25 MHz | 29.39 MHz | ss, 3.0 V, 125 °C |
| f_lower | ≤ 1 MHz | 0.294 MHz | ss, 3.0 V, −40 °C |
| noise | ≤ 40 µV | 29.11 µV | ss, 3.0 V, 125 °C |
| hd3 | ≤ −30 dBc | −47.9 dBc | ss, 3.0 V, −40 °C |
| idd | ≤ 220 µA | 165.1 µA | ff, 3.6 V, −40 °C |

The sizing holds the supply current under 170 µA at every condition (supply_target), so that the narrower pair and the shorter outputs, not more current, meet the upper corner. Without that target the search chose candidate 411 (44 input, 32 tail and 14 load fingers) at 187.5 µA, for a worst normalised margin of 0.107 in f_upper. Candidate 171 scores 0.160, set by the gain at ff, 3.6 V, 125 °C. The search space starts at 36 input fingers, and a scratch run of the same equations at 28 and 32 fingers (tail 28, 8 to 14 load fingers) scored 0.147 at best, so the choice does not sit against the edge of the space.

The tightest headroom is that of the loads, 27 mV beyond Vdsat3 plus 100 mV at ff, 3.0 V, −40 °C. The HD3 figure sums the input pair's third-order term and the loads' third harmonic, whose drains swing towards the knee (Model corrections: HD3 and the tables between grid points). The output swing is held separately by the rectified headroom of MF5, which leaves 72 mV at ss, 3.0 V, −40 °C. germid does not predict the settle row; the start-up bench measures it.

Quartering the input pair leaves 20.27 dB at ff, 3.6 V, 125 °C, over the gain row (Faults of the layout, The input_pair fault).

## Benches

Each bench is a plain ngspice deck in `benches/` that signoff runs from `signoff/cmut_amp.common.toml`, which the short form `signoff/cmut_amp.toml` and the full grid `signoff/cmut_amp_full.toml` both include. Every deck includes `netlists/cmut_amp.nodeset`, the DC point that `germid netlist` writes from the prediction at tt, 3.3 V, 27 °C (IBIAS and NW from VSS, the other nodes as offsets from VDD, and the inner nodes of each single-chain stack at its source end, Extraction), and `benches/cmut_amp_fixture.inc`: IBIAS drawn from VDD, the inputs driven in balance about VDD/2, and 100 fF on each output. After its op each deck writes the source-gate drops of MF3 to MF6 to dc.txt and its figures to figures.txt. `benches/cmut_amp_post.tcl` then prints no figure unless every drop is at least 80 mV, half the least predicted drop, so a run on a wrong DC point fails (design review, D1).

| Bench | Analysis | Figures | One condition on two cores |
|---|---|---|---|
| small | op, AC at 20 points a decade from 100 Hz to 10 GHz, noise at 40 points a decade from 1 to 15.85 MHz | idd_ua, diode_vsg_v, gain_10mhz_db, f_upper_mhz, f_lower_mhz, noise_uv | 8.7 s |
| hd3 | transient, 10 + 2 periods at 50 steps, Sparse; our DFT | hd3_dbc | 21.2 s |
| startup | VDD ramp from 0 V in 10 µs, 250 µs under uic | settle_us | 60.2 s |
| offset | op with mismatch, 40 samples | offset_mv | 33.7 s for the 40 |

The small deck writes the differential gain's magnitude over its sweep to response.txt and the input-referred density to noise.txt, and the post script (`cmut_amp_post.tcl response 10e6 noise 1e6:15e6`) takes the figures from them:

- The gain at 10 MHz is read between the two neighbouring points and floored at 1e-12 V/V before it is turned into dB.
- f_lower is the first rise and f_upper the last fall through the peak over √2, each found linearly between two points in frequency and gain, as ngspice's measure does. At 20 points a decade that lies within 0.09 % of a one-pole corner.
- A sweep with no rise gives f_lower at its top (10,000 MHz) and one with no fall gives f_upper at its bottom (100 Hz). Both then fail their rows, and the run keeps its other figures.
- The noise is the square root of the power density integrated from 1 to 15 MHz, taken as a power law of frequency between points, as ngspice integrates each source. ngspice's own sweep to 15 MHz ends at 14.96 MHz, so the deck sweeps to 16 MHz and the band is cut at 15 MHz exactly.

`tests/bench.test` holds the gain and the crossings of a written band-pass response, and the noise of a flat and a 1/f density, to hand calculations. It gives a failing f_lower for a response without a rise and a failing f_upper for one without a fall, and it fails a missing, empty or garbled data file.

ngspice solves the operating point again before the AC and the noise analysis, each time from the nodesets, so the small deck solves three operating points where the four decks it replaced solved seven. Until the nodeset gave the stacks' inner nodes (Extraction), each of them went through gmin stepping. We ran the old op, gain, band and noise decks (as of commit 603a596) and the small deck on candidate 963 at two conditions, with a scratch configuration holding all five decks: tt, 3.3 V, 27 °C on the schematic (`taskset -c 0,1 signoff sim CONFIG BENCH --schematic --corner tt --at vdd=3.3 --at temp=27`) and ss, 3.0 V, 125 °C on the C extraction (`taskset -c 2-5 signoff sim CONFIG BENCH --corner ss --at vdd=3.0 --at temp=125`), both on 2026-12-25.

| Figure | tt, old decks | tt, small deck | ss, 125 °C, old decks | ss, 125 °C, small deck |
|---|---|---|---|---|
| idd_ua | 157.6246 | 157.625 | not run | 153.157 |
| diode_vsg_v | 0.418463 | 0.418463 | not run | 0.280867 |
| gain_10mhz_db | 25.40855 | 25.4085 | 25.62540 | 25.6254 |
| f_upper_mhz | 58.01851 | 58.0186 | 22.83356 | 22.8335 |
| f_lower_mhz | 0.2171983 | 0.217198 | 0.1789307 | 0.178931 |
| noise_uv | 18.59856 | 18.6125 | 26.48415 | 26.4297 |

Every figure but the noise agrees within 0.001 %. The noise differs by +0.075 % at tt and −0.21 % at ss, 125 °C, for two reasons:

- ngspice's sweep ends at 14.96 MHz and the small deck's band at 15 MHz.
- ngspice's inoise_total integrates each source's output noise between two points and refers the interval to the input with the gain of its upper point. Where the gain falls across the band, that reads high. At ss, 125 °C we wrote onoise_spectrum beside inoise_spectrum over ngspice's own points. That rule applied to them gives 26.4847 µV, within 0.002 % of inoise_total, while the input-referred density itself integrates to 26.3971 µV, 0.33 % lower. At tt the same comparison over the old points gave 18.5901 µV against 18.5986 µV, 0.046 % lower.

We keep the integral of the input-referred density, which is the figure that the noise row states. The four old decks took 40.0 s of CPU together at tt and the small deck 14.3 s.

The times are the wall time of `taskset -c 0,1 signoff sim signoff/cmut_amp.toml BENCH --corner tt -j 2` on the RC extraction of candidate 963, extraction included (2026-12-25, 07:47 to 07:50 UTC). The startup time is that of candidate 171 with the deck's 5 ns steps (12:41 UTC), 32.6 s before. 20 points a decade move f_lower by 0.06 % from 40; the noise needs 40, where 20 read 2.6 % low and 80 agreed within 0.02 % (the old band and noise decks, 2026-12-24). `doc/cmut_amp_hd3.md` holds the study of periods and steps, and `doc/cmut_amp_startup.md` the start-up bench and its convergence settings.

## Schematic sign-off

`taskset -c 2-7 signoff run signoff/cmut_amp.toml` on 2026-12-24 at 17:14 UTC ran every row at its conditions on the schematic of candidate 963 with 95 CIN units; its spec step took 380 s and its faults 193 s on six cores. Every row holds on the schematic; each stays open in `signoff/pending` until it is met after extraction. The predicted column is `germid worst` on the predictions of the same sizing, the simulated column `germid worst` on the run's values.

| Row | Limit | Predicted worst | Simulated worst |
|---|---|---|---|
| gain_10mhz | ≥ 20 dB | 24.20 dB, ff, 3.6 V, 125 °C | 24.11 dB, ff, 3.6 V, 125 °C |
| f_upper | ≥ 25 MHz | 31.42 MHz, ss, 3.0 V, 125 °C | 37.30 MHz, ss, 3.0 V, 125 °C |
| f_lower | ≤ 1 MHz | 0.269 MHz, ss, 3.0 V, −40 °C | 0.281 MHz, ss, 3.0 V, −40 °C |
| noise | ≤ 40 µV | 25.60 µV, ss, 3.0 V, 125 °C | 25.62 µV, ss, 3.0 V, 125 °C |
| hd3 | ≤ −30 dBc | −47.2 dBc, fs, 3.0 V, −40 °C | −47.8 dBc, sf, 3.0 V, −40 °C |
| idd | ≤ 220 µA | 164.8 µA, ff, 3.6 V, −40 °C | 164.8 µA, ff, 3.6 V, −40 °C |
| settle | ≤ 200 µs | not predicted | 21.34 µs, ss, 3.0 V, −40 °C |
| diode_vsg (own) | ≥ 0.0839 V | 0.168 V, ff, 3.0 V, 125 °C | 0.165 V, ff, 3.0 V, 125 °C |
| offset (stretch) | σ ≤ 15 mV | not predicted | σ 2.88 mV, tt, 40 samples |

The upper corner is still predicted 14.5 to 16.2 % low, because germid adds 30 fF of output wiring and 2 × 3 fF of well before layout, which the schematic does not hold. Without them germid's cout at ss, 3.0 V, 125 °C falls from 259 to 223 fF and its corner rises from 31.42 to 36.50 MHz, against 37.30 MHz simulated. The HD3 prediction reads −4.1 to +1.3 dB from the bench over the 45 conditions.

## Layout

![cmut_amp layout](cmut_amp_layout.png)

`germid layout cmut_amp` writes `layout/cmut_amp.tcl` from the sizing and the floorplan in `designs/cmut_amp.tcl`, and `make layout` has Magic run it to tile the leaf cells of `cells/` into `build/cmut_amp/cmut_amp.mag`. Every instance is a finger, a dummy, a ring segment or a MIM unit, and each finger carries the name of its schematic instance (M1_12_1). The picture is `make layout-png` (`doc/layout_png.py`, KLayout). signoff gives the area of candidate 171 as 47,372 µm² (245.5 × 193.0 µm), against 58,331 µm² (221.1 × 263.8 µm) for the first floorplan of candidate 963.

| Group, bottom up | Devices | Rows | Ring and well |
|---|---|---|---|
| CC array | CC1, CC2 | 2 columns of 2 units, AB, 12 dummy units | dummies on VSS |
| sinks | MW1, MW, MF1, MF2, MF7, MF8 | one chain of 16 a row | p+ on VSS |
| tail | M5, MB | 3 rows of 10 chains of 2, MB's chains in the middle of the middle row | p+ on VSS |
| input pair | M1, M2 | 3 rows of 28, 24 and 28, ABBA, BAAB, ABBA | p+ on VSS |
| loads | M3, M4 | 1 row of 20, ABBA | n+, well on VDD |
| diodes on OUTN | MF3, MF5 | 1 row of 8 | n+, one well on OUTN |
| diodes on OUTP | MF4, MF6 | 1 row of 8 | n+, one well on OUTP |
| resistor and mirror | MR, MWQ | one chain of 16 a row | n+, well on VDD |
| mirror diode | MWP | 1 row of 4 | n+, well on VDD |
| CIN array | CIN1, CIN2 | 12 columns of 13 units, ABBAABBAABBA, 54 dummy units | dummies on VSS |

The pair, the loads, the diodes and MR, which carry the outputs, stand next to each other, so the outputs' channel lines span those groups only (53 µm, against 115 µm before). The diodes that share an output share one well. Each group's ring ends on the channel's side at the edge of the widest group (the input pair, 48.3 µm), so that no track runs over the empty stretch of a narrower group. Every row has a dummy at each end, and every group sits in a closed ring of tap segments at 0.68 µm. Where the chains or ABBA units do not divide among the rows, the outer rows take one more, so a group stays symmetric about its middle row. Where a capacitor's units do not fill its columns, its outer columns end in dummy units strapped to the ring. The fingers stand at the pitch of `cells/pitch.tcl` (1.49 or 1.39 µm by 3.26 µm), the MIM units at 11.8 µm. The centroids of M1 and M2 coincide, and the fault `pitch_cmut_amp` moves the pair's fingers one grid step closer.

- **Rows.** Seven Metal3 tracks run over each row, at 0.80 to 3.38 µm in steps of 0.43 µm; the top two lie above the fingers' strips. Gates take the top two, and a gate that is also a drain (a diode's) the fifth, or the third for a second one. Drains take the lowest and the third, and a source the next free of the third and the fifth. The two outputs of a pair row therefore keep an empty track on each side, the tail sits two tracks above them and the gates above that. A finger reaches its track through stacked Via1 and Via2 on its strip or gate pad. A source on the bulk net goes straight down to the row's rail on Metal1, the fingers of a chain join drain to source on Metal1, and each rail joins the ring at both ends.
- **Channel.** The tracks run right into a channel of vertical Metal4 lines, one a net, in the order OUTN TAIL OUTP IBIAS G1 NW G2 VDD G3 NP G4 VSS. The outputs take the lines next to the transistor column, furthest from the CIN array, a quiet line stands between the two lines of each differential pair, and each line spans only its own connections. Each ring joins its line through four via stacks on its bottom row.
- **Capacitors.** Each column holds units of one capacitor only. A Metal4 line under the column's left margin takes the bottom plates through Via4, and a TopMetal2 line over its middle takes the top plates through TopVia2, so that no line passes a plate of the other capacitor. The first capacitor's bottom plates leave downwards to a Metal3 bus and its top plates upwards to a TopMetal1 bus, the second's the other way. The top-plate buses drop to their channel lines through TopVia1 and Via4 on a small Metal5 pad. The dummy plates are strapped into one ring on Metal5 and TopMetal1 and tied to VSS at the corner next to the channel.
- **Pins.** VDD, VSS, OUTP, OUTN and IBIAS, and the probed nets G1 to G4, TAIL, NW and NP, are labelled on their Metal4 lines, and INP and INN on the bottom-plate buses of CIN.

The top plates need the two layers above Metal5, so TopMetal1 and TopMetal2 carry their lines and buses, and Metal3 also serves the tracks inside the rows. The CIN array takes 13 rows, so that it stands about as tall as the transistor column (177 µm) and 78 units fill six columns of each capacitor.

A first tiling interleaved CIN1 and CIN2 in a checkerboard, with two lines of each kind a column. Its extraction put 606 fF between G1 and G2 and 609 fF between INP and INN, where each line crossed the other capacitor's plates. The column tiling and the quiet lines between the pairs removed that.

### Output wiring

The first floorplan (candidate 963, 60 input and 8 load fingers) carried 130.7 fF on OUTN and 133.2 fF on OUTP after RC extraction, where the sizing assumed 30 fF. Most of it lay in the pair's rows, not on the channel lines. Extracted alone with its tracks (Magic, C only, 2026-12-25), the pair group gave each output 70 fF, 42 fF of it to TAIL, whose track ran next to the second drain's, and 14 fF between the outputs. We changed the floorplan in steps and read each step's RC extraction with `germid wiring` (`signoff extract` of a scratch configuration, 2026-12-25). Each side is given as OUTN, OUTP.

| Step | Input / load fingers | Output wiring |
|---|---|---|
| first floorplan | 60 / 8 | 130.7, 133.2 fF |
| groups carrying the outputs placed together, the diodes of one output in one well, gates moved to the two top tracks and the tail to the fifth | 60 / 8 | 110.4, 107.7 fF |
| MR's source (OUTN) moved off the track beside its gate (VSS) | 60 / 8 | 102.0, 108.6 fF |
| groups ending at the channel's edge | 44 / 14 | 76.3, 81.0 fF |
| the same floorplan at 60 input fingers | 60 / 14 | 88.6, 93.7 fF |
| sized again with the extracted wiring (candidate 11), 6 pair rows and 2 load rows | 36 / 10 | 64.6, 68.6 fF |
| the pair in 3 rows and the loads in 1 | 36 / 10 | 57.4, 58.0 fF |
| the pair in 2 rows (the column widens, not kept) | 36 / 10 | 55.9, 60.7 fF |
| candidate 171, sized on the estimates below | 40 / 10 | 61.7, 62.4 fF |

Two probes on the pair group alone did not pay and were not kept. Output tracks on Metal4 over the rows (0.2 µm wide, stacked on Via3) gave each output 55 to 66 fF against 52 to 89 fF on Metal3 for the same track order, because the stacked pads and stubs couple as before. No order of the five nets on the six tracks of the first floorplan left both outputs without a neighbour. The seventh track did.

Each output still carries about 0.9 fF a drain finger, in the strips, stubs and tracks of the pair and the loads, and 18 fF besides. Under 50 fF needs fewer than 36 drain fingers a side. 28 input fingers with 10 load fingers gave 51.6 and 52.1 fF, and that candidate's worst normalised margin is 0.133 against candidate 171's 0.160. The budget of 50 fF is therefore not met and stands in `signoff/pending` with its figures, while f_upper holds at every condition with the wiring as it is (Sign-off of the layout).

### Wiring estimates

The estimates in `designs/cmut_amp.tcl` are fitted to the RC extractions of the new floorplan at four sizings (28/10, 36/10, 36/14 and 44/10 input and load fingers, 78 CIN units). `germid predict` reads signoff's extraction of the committed layout and compares each node with its estimate. The extracted column is that comparison on signoff's short form of candidate 171 (2026-12-25, 10:20 UTC); G1 and G2 are counted without their coupling to the other plate of their own CIN, which adds to CIN rather than load it.

| Node | Estimate before layout | First floorplan, candidate 963 | Estimate now | New floorplan, candidate 171 |
|---|---|---|---|---|
| G1, G2 | 30 fF | 367, 366 fF | 260 fF | 288.8, 257.4 fF |
| G3, G4 | 30 fF | 91, 101 fF | 75 fF | 66.8, 75.4 fF |
| OUTN, OUTP | 30 fF | 131, 133 fF | 18 fF + 0.9 fF a drain finger, 63 fF | 61.7, 62.4 fF |
| each diode well | 3 fF | not extracted | 3 fF | not extracted |

Every wiring estimate was off by more than a factor of 1.5 and was corrected. The output wiring now grows with the pair's and the loads' fingers, so the sizing trades width for wiring. The n-well of the diodes has no junction capacitance in the kit's Magic extraction style (its extraction section leaves well capacitance to be done), so the extraction cannot check the well estimate, and we keep it. The gate wiring of G1 and G2 depends on the CIN array, which the fits held at 78 units.

### Sign-off of the layout

`taskset -c 0-4 signoff run signoff/cmut_amp.toml` on candidate 171 (2026-12-25, 10:20 UTC) passed DRC (the kit's KLayout deck), LVS and the RC extraction, and every row at the short form's six conditions. `make signoff-full` on six cores (commit 58eaa9a, table in `doc/signoff/cmut_amp_full.md`) met every row at all 45 conditions and ended SIGNOFF PASS. The settle figures are those of the start-up deck with 5 ns steps (`doc/cmut_amp_startup.md`, Convergence of the ramp), in the short form from `taskset -c 6,7 signoff sim signoff/cmut_amp.toml startup` (13:07 UTC).

| Row | Limit | Short form, worst | Full grid, worst | Condition | Margin | First floorplan, candidate 963 |
|---|---|---|---|---|---|---|
| gain_10mhz | ≥ 20 dB | 23.17 dB, ff_hot | 23.17 dB | ff, 3.6 V, 125 °C | 3.17 dB | 23.83 dB |
| f_upper | ≥ 25 MHz | 31.12 MHz, ss_hot | 31.12 MHz | ss, 3.0 V, 125 °C | 6.12 MHz | 22.68 MHz, missed |
| f_lower | ≤ 1 MHz | 0.311 MHz, sf_cold | 0.311 MHz | sf, 3.0 V, −40 °C | 0.689 MHz | 0.273 MHz |
| noise | ≤ 40 µV | 30.04 µV, ss_hot | 30.04 µV | ss, 3.0 V, 125 °C | 9.96 µV | 27.10 µV |
| hd3 | ≤ −30 dBc | −47.84 dBc, ss_cold | −47.79 dBc | fs, 3.0 V, −40 °C | 17.79 dB | −49.40 dBc |
| idd | ≤ 220 µA | 165.25 µA, ff_cold | 165.25 µA | ff, 3.6 V, −40 °C | 54.75 µA | 165.03 µA |
| settle | ≤ 200 µs | 16.39 µs, ss_cold | 16.39 µs | ss, 3.0 V, −40 °C | 183.6 µs | 16.03 µs |
| diode_vsg (own) | ≥ 0.0839 V | 0.166 V, ff_hot | 0.165 V | ff, 3.0 V, 125 °C | 0.081 V | 0.165 V |
| offset (stretch) | σ ≤ 15 mV | σ 3.07 mV, tt, 40 samples | not run | | 11.93 mV | σ 3.74 mV |

The last column is the worst of the full grid on the RC extraction of candidate 963 (Extraction). The narrower pair costs 0.66 dB of gain and 2.9 µV of noise, and the supply current stays where it was (165.03 µA before and 165.25 µA now, both at ff, 3.6 V, −40 °C). HD3 is worst at fs, 3.0 V, −40 °C, outside the short form, 0.06 dB from its value at ss_cold. The sizing holds a supply target of 170 µA at every condition, because without it the search chose candidate 411 (44 input, 32 tail and 14 load fingers) for a larger margin in f_upper, at 187.5 µA predicted.

### Faults of the layout

| Fault | Patch | Must fail | Result |
|---|---|---|---|
| outputs_shorted_lvs | germid layout joins the OUTN and OUTP lines with a Metal5 bar over the TAIL line | lvs | caught: "the ports OUTP and OUTN are shorted" |
| outputs_shorted_gain | the same | spec gain_10mhz | not caught: signoff will not extract a layout whose ports are shorted, so every gain run gives no value |
| pitch_cmut_amp | germid layout places the pair's fingers at 1.485 µm | drc | caught: 83 Act.b errors, 0.205 µm between the diffusions of neighbours |
| input_pair | 10 of 40 fingers in M1 and M2, in the netlist and the layout script | spec gain_10mhz | not caught: 20.10 dB at ff, 3.6 V, 125 °C on the extracted layout |
| noise_square | the load term of the gate noise divided by gm1 once | germid predict --cases | caught: load_dominated's noise predicted 34.3 to 35.0 % under ngspice at all five corners |

The first three patch the generator, so the copy writes its layout script again and Magic tiles it. The input_pair patch, written by `tests/faults/input_pair.tcl`, removes the same fingers from the committed netlist and script, so that LVS still matches and the gain row sees the narrow pair. It stays uncaught for the reason given below. noise_square is caught by the sizing case load_dominated (1 input finger, 48 tail fingers and 240 load chains of two fingers in series), which was chosen by germid's own predicted move under the patch. At tt, 3.3 V, 27 °C its pair runs at a gm/ID of 2.41 /V and its loads at 12.49 /V, so gm3/gm1 is 5.18 and the loads' thermal noise is most of the noise power. The patch lowers its predicted noise by 37.9 to 38.5 % over the five corners. In `taskset -c 3,4 bin/germid predict cmut_amp --cases` (2026-12-25) the patched copy predicted 70.1 to 76.2 µV where ngspice gave 106.8 to 117.3 µV, 34.3 to 35.0 % low at every corner, while without the patch the prediction reads 5.7 to 5.9 % high on this case. wide_load alone catches the patch only at ss, 3.3 V, 27 °C, by 0.01 %.

The gain deck was meant to print a floored gain for shorted outputs. It did not, and nor does the small deck that replaced it: `tests/bench.test` runs the small deck under `signoff sim --schematic` on the committed netlist with OUTN joined to OUTP inside the block, and ngspice finds no DC point (trouble with node ibias), so the run prints no gain. A run without a value still fails the row, and the test stands in for the gain entry of the fault, which stays open in `signoff/pending` as a tool item.

### The input_pair fault

The patch keeps 10 of the 40 fingers of M1 and M2. It is meant to fail the gain row, and it does not. The table gives germid's DC point and small-signal figures from the tables at ff, 3.6 V, 125 °C, the worst gain condition, for candidate 171 and for the patched copy with the same capacitors (a scratch script calling `germid::cmut_amp::point` and `figures` on the committed design, 2026-12-25). The extracted gains are the full grid of commit 58eaa9a and signoff's run of the fault in the CI run of commit 1b17d82, both at ff, 3.6 V, 125 °C.

| At ff, 3.6 V, 125 °C | Candidate 171, 40 fingers | Patched, 10 fingers |
|---|---|---|
| Current of each side of the pair | 75.4 µA | 74.9 µA |
| gm/ID of M1 | 14.2 /V | 8.4 /V |
| gm of M1 | 1.075 mS | 0.635 mS |
| Gate load besides CIN | 1104 fF | 524 fF |
| Low-frequency gain a0 | 17.31 (24.77 dB) | 11.86 (21.48 dB) |
| Gain at 10 MHz, germid | 23.20 dB | 20.27 dB |
| Gain at 10 MHz, RC extraction | 23.17 dB | 20.10 dB |

- The tail current stays, so a quarter of the width carries four times the current density. gm/ID falls from 14.2 to 8.4 /V, and gm falls by 41 %, not by 75 %. That costs 3.29 dB of a0.
- The narrower pair loads its gate with less cgs and Miller capacitance, so CIN passes 95.8 % of the input to the gate instead of 91.5 %. That gives back 0.40 dB.
- The rest of the response moves the gain by −0.04 dB more. germid predicts a loss of 2.93 dB and the extraction shows 3.07 dB, which leaves 0.10 dB over the 20 dB row.

The patch is caught only where the full pair keeps less than about 3.1 dB over the row at this condition, and candidate 171 keeps 3.17 dB. We do not change the design to catch it, so it stays listed in `signoff/pending`.

## Extraction

The amplifier signs off on signoff's RC extraction (`parasitics = "rc"` in `signoff/cmut_amp.common.toml`). This section studies the first floorplan, whose netlist of candidate 963 holds 7,304 resistors, 1,651 capacitors and 660 devices. The capacitors add up to 1,837 fF, and each of the 575 net pairs holds the same capacitance as in the C-only extraction. We read the netlist that `signoff extract` wrote for a scratch configuration with `parasitics = "rc"` on 2026-12-25, and Magic's own network beside it (`flat.spice` of the same extraction, 8,367 resistors on 4,966 nodes).

### The resistor network

The kit's Magic extraction style gives a sheet resistance to the metals and the well alone (110 mΩ per square on Metal1, 88 on Metal2 to Metal5, 18 and 11 on TopMetal1 and TopMetal2) and a fixed resistance to each cut (17 Ω a diffusion contact, 15 Ω a poly contact, 9 Ω Via1 to Via4, 2.2 Ω TopVia1, 1.1 Ω TopVia2). Poly, diffusion and the MIM plates carry none. No net of ours can therefore lean on a poly, diffusion or plate path, and the largest resistor of Magic's network is 62 Ω.

signoff keeps the pieces that touch a device and eliminates the other nodes of Magic's network, and every eliminated node joins its neighbours to each other. That fill-in makes the large values. A pair drain on OUTN (OUTN__label10xt57) hangs on one 21.2 Ω resistor in Magic's network and on four in signoff's (47.2, 47.2, 560 and 1,680 Ω). The elimination is exact at DC. Seen from its net's main node every node has the same resistance in both networks, and no piece lies further than 96 Ω from its main node.

Resistors of signoff's RC netlist by net and value, and the largest resistance from a node of the net to its main node (`$PYTHON_EXE doc/rc_network.py bands` and `ports` on the netlist of 2026-12-25):

| Net | Resistors | < 1 Ω | 1–100 Ω | 0.1–1 kΩ | 1–10 kΩ | 10–100 kΩ | 0.1–1 MΩ | 1 MΩ–1 GΩ | > 1 GΩ | To main node |
|---|---|---|---|---|---|---|---|---|---|---|
| VSS | 2,847 | 188 | 1,094 | 297 | 290 | 254 | 124 | 335 | 265 | 68.8 Ω |
| VDD | 721 | 55 | 346 | 140 | 103 | 38 | 27 | 12 | 0 | 48.2 Ω |
| G2 | 487 | 16 | 323 | 90 | 55 | 0 | 3 | 0 | 0 | 80.9 Ω |
| G1 | 480 | 16 | 329 | 76 | 49 | 6 | 4 | 0 | 0 | 95.9 Ω |
| OUTN | 467 | 18 | 208 | 159 | 65 | 13 | 3 | 1 | 0 | 69.8 Ω |
| OUTP | 467 | 18 | 206 | 164 | 60 | 15 | 3 | 1 | 0 | 70.2 Ω |
| TAIL | 423 | 1 | 244 | 96 | 74 | 5 | 3 | 0 | 0 | 56.1 Ω |
| INN | 297 | 0 | 191 | 92 | 13 | 1 | 0 | 0 | 0 | 77.6 Ω |
| INP | 262 | 0 | 191 | 68 | 1 | 2 | 0 | 0 | 0 | 75.5 Ω |
| NW | 234 | 0 | 113 | 40 | 80 | 0 | 1 | 0 | 0 | 79.7 Ω |
| IBIAS | 225 | 0 | 106 | 40 | 74 | 3 | 1 | 1 | 0 | 71.6 Ω |
| NP | 64 | 1 | 34 | 7 | 22 | 0 | 0 | 0 | 0 | 69.4 Ω |
| G3, G4 | 56 each | 1 | 18 | 23, 22 | 14, 15 | 0 | 0 | 0 | 0 | 71.3, 76.0 Ω |
| 150 stack joints | 218 | 0 | 218 | 0 | 0 | 0 | 0 | 0 | 0 | 6.1 Ω |

No resistor joins two nets. `doc/rc_network.py compare` on both networks gives every net the same largest resistance to its main node, and no node differs by more than 1.4·10⁻⁴ Ω (G4). `tests/rc_network.test` holds the script to hand calculations on a star and its delta, band edges and failing inputs.

The 13 resistors over 10 kΩ on G1 and G2, and the 65 kΩ join of OUTN, are such fill-in. Each stands beside a metal path of tens of ohms, so no piece of a nanoamp node hangs on them.

### What stalled the transient

ngspice's KLU solver. The hd3 deck on signoff's RC netlist runs with Sparse 1.3 in the steps of the C-only run, and under KLU it stalls with either nodeset. The kit's own `.spiceinit` notes that KLU does not yet work for every simulation. On the C-only netlist KLU already needed 9.9 Newton iterations a step, against 3.0 for Sparse.

We ran the whole deck as signoff wrote it at tt, 3.3 V, 27 °C, six runs at once on cores 2 to 7, each on one core, on 2026-12-25 at 07:27 UTC. The old nodeset gives the ten main nodes from VDD, the new one adds the stacks' inner nodes and gives IBIAS and NW from VSS (The operating point, below).

| Netlist | Solver | Nodeset | Wall time | Steps (rejected) | Transient iterations | HD3 |
|---|---|---|---|---|---|---|
| C only | KLU | old | 18.96 s | 615 (3) | 6,084 | −51.889 dBc |
| C only | Sparse | old | 15.35 s | 608 (0) | 1,801 | −51.982 dBc |
| C only | Sparse | new | 7.44 s | 608 (0) | 1,798 | −51.984 dBc |
| RC | KLU | new | not finished in 900 s | | | |
| RC | Sparse | old | 56.77 s | 608 (0) | 1,795 | −51.803 dBc |
| RC | Sparse | new | 19.15 s | 608 (0) | 1,795 | −51.810 dBc |

The first row is the deck as it stood, on the netlist that signoff simulated. The last is the deck as it now stands, at 1.0 times that time and 2.6 times the new deck's time on the C-only netlist.

### Attempts

We tried the remedies in the order of the plan (germid architecture, Extraction) and stopped at the second.

1. **Layout.** There was nothing to strap, because every net already runs on metal (above). We emulated a stronger strap on the netlist instead, under KLU, on the first 50 ns of the hd3 deck (one core, 2026-12-25). With every resistor of G1 and G2 divided by 10 the op failed gmin and source stepping and went on to ngspice's transient op, and the run was not finished in 400 s. Divided by 100, the op passed by gmin stepping and the 50 ns were not finished in 400 s. Only merging every resistor of G1 and G2, which no layout can do, ran the window (35 steps). Magic's own network before signoff's elimination, read into ngspice as it stands (with the capacitors of attempt 3), stalled under KLU as well, with "timestep too small" at OUTN__label10xt57 after 0.94 ns. The layout was not changed.
2. **Decks.** Without `.option klu` (Sparse 1.3), the same 50 ns took 35 steps, and the whole deck ran as in the table. At review, a tighter reltol, a tighter abstol with vntol, and gear integration had all failed under KLU, and a looser abstol (1e-10) under KLU failed its op into the transient op (2026-12-25). We took Sparse. The hd3 deck was the only one that set KLU.
3. **Our own RC netlist.** Not built, because the second remedy served. Magic's `flat.spice` could not stand in unchanged. Beside its coupling capacitors it puts each node's whole capacitance to the substrate again (472 fF from G1 to VSS, against 132 fF in both of signoff's netlists).

Every figure at tt, 3.3 V, 27 °C on both netlists of the same layout, with the decks as they now stand (`taskset -c 2-7 signoff sim CONFIG BENCH --corner tt`, 2026-12-25; CONFIG is `signoff/cmut_amp.toml` for RC and a scratch copy with `parasitics = "c"` for C only):

| Figure | C only | RC | RC against C |
|---|---|---|---|
| idd_ua | 157.62 | 157.76 | +0.09 % |
| diode_vsg_v | 0.41846 | 0.41846 | 0 |
| gain_10mhz_db | 25.183 | 25.193 | +0.010 dB |
| f_upper_mhz | 35.386 | 35.075 | −0.88 % |
| f_lower_mhz | 0.20548 | 0.20585 | +0.18 % |
| noise_uv | 19.187 | 19.861 | +3.5 % |
| hd3_dbc | −51.984 | −51.809 | +0.175 dB |
| settle_us | 11.691 | 11.710 | +0.16 % |
| offset_mv, σ of 40 | 3.7416 | 3.7417 | 0 |

The noise rises by the thermal noise of the wiring resistance, which the C-only netlist lacks. We did not split it by net.

### The operating point

Every op of every deck went through dynamic gmin stepping, on the C-only netlist as well as on RC, where one op took 18 s on one core. The plan took the pieces without a nodeset for the cause. They were not:

| Op only, RC, tt, Sparse, one core (2026-12-25) | Iterations | Time |
|---|---|---|
| the ten main nodesets | 1,906, by gmin stepping | 18.0 s |
| and every piece given its net's nodeset (1,105 more) | 1,707, by gmin stepping | 51.5 s |
| and the inner nodes of the stacks at their source end instead (120 more) | 20 | 1.4 s |

With the pieces' nodesets the matrix load time rose from 5.4 to 41 s, so they cost more than they save, and a command bench that wrote them (design review, E1) would not have paid. The inner nodes of the long stacks (MF1, MF2, MF7, MF8, MW, MW1, MWQ and MR, 15 each) started at 0 V, and direct Newton did not converge from there (on the C-only netlist not even with itl1=1000). On the C-only netlist the same nodesets took the op from 2,008 iterations to 19.

`germid netlist` now writes those nodes into `netlists/cmut_amp.nodeset` and zeroes them in `netlists/cmut_amp.ic`. It gives the nodes of every single-chain stack the nodeset of the stack's source end. It leaves out stacks of parallel chains (M5, MB), whose inner nodes the extraction does not name, because signoff refuses a start-up run with an `.ic` on a missing node. IBIAS and NW, which a gate-source drop holds above VSS, are now given from VSS, because as offsets from VDD they missed by 0.3 V at 3.0 V. With both, 43 of the 45 conditions of the full grid solve their op by direct Newton on RC (small deck, `signoff sim signoff/cmut_amp_full.toml small`, 2026-12-25). ss at −40 °C with 3.3 and 3.6 V still step.

### Figures after RC extraction

Short form of CI (`taskset -c 0,1 signoff run signoff/cmut_amp.toml`, 2026-12-25 at 07:28 UTC) and full grid (`make signoff-full` on six cores, 07:40 UTC, and again on commit d6742ab at 08:05 UTC with the same figures to the digits shown, table in `doc/signoff/cmut_amp_full.md`), both on RC, against the full grid on the C extraction of the same layout (commit 1e3fcb7):

| Row | Limit | Full grid, C only | Full grid, RC | Condition, RC | Short form, RC |
|---|---|---|---|---|---|
| gain_10mhz | ≥ 20 dB | 23.82 dB | 23.83 dB | ff, 3.6 V, 125 °C | 23.83 dB, ff_hot |
| f_upper | ≥ 25 MHz | 22.83 MHz, 3 of 45 missed | 22.68 MHz, 4 of 45 missed | ss, 3.0 V, 125 °C | 22.68 MHz, ss_hot, missed |
| f_lower | ≤ 1 MHz | 0.268 MHz | 0.273 MHz | sf, 3.0 V, −40 °C | 0.273 MHz, sf_cold |
| noise | ≤ 40 µV | 26.43 µV | 27.10 µV | ss, 3.0 V, 125 °C | 27.10 µV, ss_hot |
| hd3 | ≤ −30 dBc | −49.53 dBc | −49.40 dBc | ff, 3.0 V, −40 °C | −49.44 dBc, sf_cold |
| idd | ≤ 220 µA | 164.85 µA | 165.03 µA | ff, 3.6 V, −40 °C | 165.03 µA, ff_cold |
| settle | ≤ 200 µs | 16.01 µs | 16.03 µs | ss, 3.0 V, −40 °C | 16.02 µs, ss_cold |
| diode_vsg (own) | ≥ 0.0839 V | 0.165 V | 0.165 V | ff, 3.0 V, 125 °C | 0.166 V, ff_hot |
| offset (stretch) | σ ≤ 15 mV | σ 3.74 mV | σ 3.74 mV | tt, 40 samples | σ 3.74 mV |

On RC the upper corner misses at ss, 3.0 V, 125 °C (22.68 MHz), fs, 3.0 V, 125 °C (24.26), ss, 3.3 V, 125 °C (24.43) and tt, 3.0 V, 125 °C (24.86). Both f_upper rows stay in `signoff/pending` with those figures. HD3 is now worst at ff, 3.0 V, −40 °C, outside the short form, 0.04 dB from its value at sf_cold, which the short form runs. The short form of 07:28 UTC took 280 s on two cores (spec 215 s, faults 64 s). In the clean-clone `.ci/run` of commit d6742ab it took 4.3 minutes, where it took 9.3 minutes on the C extraction (`doc/ci.md`).

## Model corrections: noise, tail current and output pole

An independent simulation at review traced germid's errors to four causes, which germid now corrects, each with a test against a second simulation:

| Cause | Correction | Test |
|---|---|---|
| flicker exponent read from PSP's `ef`, unused by the geometrical model | the instance's `lp_ef` (hv PMOS 1.152, hv NMOS 1.000) | `tests/characterise.test`: slope of ngspice's noise of one finger from 10 to 100 Hz, and the density at 1 kHz |
| noise referred through the signal divider with its Miller term | CIN over CIN plus the gate's own load (0.980 against 0.896 at tt, 3.3 V, 27 °C on candidate 555) | `tests/model.test`: a current beside M1 against the input at 10 MHz |
| M5 taken at 0.5 V across its stack | tail current at the solved tail voltage, MB at its own drain | `tests/model.test`: supply current against ngspice's op |
| output pole without the diode loops' conductance, with MR's whole gate and 3 fF for the diodes | conductance of the gate feedback (11.4 µS), MR's channel cgg/4, the diodes' gate, drain and well capacitance | `tests/model.test`: a test current into the outputs at 20 and 40 MHz |

The referral test first failed: the old tables gave M1 a gm 4.4 % under ngspice's at the same current. It passes with the grid-point corrections below. The output test takes its capacitance from two frequencies, because the diode loops add an admittance that falls as 1/f² and read −7.9 fF at 20 MHz alone.

## Model corrections: HD3 and the tables between grid points

- **Tables between grid points.** The VDS grid gained 0.1, 0.35, 0.7, 1.3 and 2.0 V, a lookup is a monotone cubic in log VDS, and between VSB points it compares the two neighbours at equal VGS − VTH (doc/germid.md, Device tables). Of 30 off-grid points against ngspice, 8 missed 5 % in id or gm or 10 % in gds before and none after. The referral test of the noise corrections now passes: the pair's gm came 4.4 % low between VSB points.
- **HD3.** germid adds the loads' third harmonic to the pair's. It samples the load's current over its drain voltage from the tables, centres the swing where the diodes' rectification moves the outputs, takes the third harmonic with a 32-point DFT, and sums both harmonic currents into the output's impedance at 30 MHz. Branch currents in the hd3 deck at tt, 3.0 V, −40 °C on candidate 963 showed why the centre matters: under signal the outputs sit 0.16 V under their rest point, so the loads swing about 0.64 V rather than 0.48 V. Taken at the rest point, the loads' term read −37 dBc against −47.7 dBc simulated.
- **Mid-band gain.** With gm1 corrected, the sizing cases of `germid predict` read 1.0 to 2.1 dB high in gain (wide_load, gm3/gm1 1.82, the most). A test current at wide_load's outputs in ngspice gave 89.3 µS against germid's 88.1 µS, and gm1, gds1, gm3 and gds3 agreed within 1.2 %, so the output node was right and the gain formula was not: it left out the conductance of the load loop, whose gates follow the outputs through their coupling capacitance (19 µS of the 24 µS at wide_load). The pair's share is the Miller term of the divider already, so the gain now divides by 1 + Rout times the loads' share only. The cases then read −0.39 to −0.14 dB.

`tests/model.test` runs the hd3 deck at three conditions on candidate 555 (2026-12-24):

| Condition | germid (pair, loads) | hd3 deck |
|---|---|---|
| tt, 3.3 V, 27 °C | −51.3 dBc (−59.7, −55.5) | −50.0 dBc |
| ss, 3.0 V, −40 °C | −47.4 dBc (−55.8, −51.5) | −47.7 dBc |
| ff, 3.6 V, 125 °C | −56.7 dBc (−64.3, −61.4) | −53.4 dBc |

The last misses the test's 3 dB and stands in `signoff/pending`. Sizing takes longer with the new lookups: `germid size cmut_amp` ran 8 min 12 s on one core, where it ran 5 min 38 s before (both 2026-12-24). It now scores the candidates in worker processes, each a run of neighbouring candidates, which share most of their table lookups. `taskset -c 6,7 bin/germid size -j 2 cmut_amp` took 5 min 13 s and chose candidate 963 again. Workers that took every second candidate took 9 min 41 s, because each then repeated nearly all of the other's lookups.

## Prediction check

`germid predict cmut_amp` (`make predict`) evaluates germid's equations on the committed sizing at the 45 conditions and compares them with the values of signoff's runs of the same netlist, on the extracted layout. This comparison is named `extracted`, and every row of its values must be of the layout. The run of the short form (`signoff/cmut_amp.toml`) gives six of the conditions and must be current. A run of the full grid (`signoff/cmut_amp_full.toml`, `make signoff-full`) gives all 45 where it is current too, and a note says when it is absent or of other views. A run is current only where the sha256 of the netlist, nodeset and layout in signoff's report equal those of the files in place. Gain must lie within 1.5 dB, noise within 25 %, f_lower within a factor of 1.5 and f_upper within 20 %; HD3 and IDD are printed without a tolerance.

The wiring step then reads the short form's extracted netlist (`build/signoff/cmut_amp/netlists/cmut_amp.spice`) and compares G1 to G4, OUTN and OUTP with their estimates (Layout, Wiring estimates), each within a factor of 1.5, and each output with its 50 fF budget.

It also sizes each case in `tests/cases/predict/` into a root of its own under `build/predict/` and runs the small bench on it with `signoff sim signoff/cmut_amp_full.toml` at the five corners, 3.3 V and 27 °C, on the schematic. Their predictions leave out the wiring and well estimates, which the schematic does not hold. Gain, noise and f_lower keep the tolerances above, and f_upper and IDD are printed. A miss prints as `germid:predict:SIZING:FIGURE:CONDITION` (SIZING is `extracted`, `wiring` or the case) with both values, and one not in `signoff/pending` fails the run. The comparisons go to `build/cmut_amp/prediction.csv`.

The cases push gm3/gm1 up, where the load's share of the noise is large. load_dominated, with a strongly inverted pair, serves the noise_square fault (Faults of the layout):

| Case | input / tail / load fingers | gm3/gm1 at tt, 3.3 V, 27 °C |
|---|---|---|
| narrow_pair | 8 / 32 / 40 | 1.02 |
| narrower_pair | 4 / 32 / 60 | 1.64 |
| wide_load | 4 / 32 / 80 | 1.82 |
| load_dominated | 1 / 48 / 240 chains of two | 5.18 |

The gm3/gm1 of the first three are those written when the cases were made; today's tables give 1.04, 1.68 and 1.86.

The run on 2026-12-24 (`taskset -c 2-7 bin/germid predict cmut_amp` on the values of the schematic sign-off of candidate 963 above, with the HD3 and grid-point corrections) found no miss in 345 comparisons. Prediction minus simulation, least and greatest over the conditions of each sizing:

| Figure | cmut_amp, 45 conditions | narrow_pair | narrower_pair | wide_load |
|---|---|---|---|---|
| gain_10mhz | −0.01 dB (ss, 3.3 V, 125 °C) to +0.16 dB (ff, 3.6 V, −40 °C) | −0.25 to −0.14 dB | −0.32 to −0.23 dB | −0.39 to −0.29 dB |
| noise | −0.97 % (ss, 3.3 V, −40 °C) to +0.16 % (tt, 3.0 V, −40 °C) | +1.8 to +1.9 % | +2.4 to +2.7 % | +2.7 to +3.0 % |
| f_lower | −6.3 % (ff, 3.6 V, −40 °C) to −0.5 % (ss, 3.0 V, 125 °C) | −3.2 to −1.6 % | +2.3 to +5.1 % | +7.4 to +11.0 % |
| f_upper | −16.2 % (ff, 3.0 V, −40 °C) to −14.5 % (ss, 3.3 V, −40 °C) | −18.0 to −17.3 % | −17.2 to −16.3 % | −15.9 to −14.9 % |
| hd3 | −4.1 dB (ff, 3.0 V, 125 °C) to +1.3 dB (ff, 3.6 V, −40 °C) | not run | not run | not run |
| idd | −0.02 % (fs, 3.0 V, −40 °C) to −0.01 % (ff, 3.0 V, 125 °C) | −0.01 % | −0.02 to −0.01 % | −0.02 to −0.01 % |

On candidate 171 and its layout, `taskset -c 0-4 bin/germid predict cmut_amp` on the RC values of the short form and the full grid of 2026-12-25 (Layout, Sign-off of the layout) made 353 comparisons and found the two listed misses of the output budget. Prediction minus extraction over the 45 conditions:

| Figure | Least | Greatest |
|---|---|---|
| gain_10mhz | −0.05 dB (ss, 3.3 V, −40 °C) | +0.08 dB (fs, 3.0 V, −40 °C) |
| noise | −5.3 % (fs, 3.0 V, −40 °C) | −3.0 % (sf, 3.0 V, 125 °C) |
| f_lower | −13.2 % (tt, 3.3 V, −40 °C) | −0.8 % (ss, 3.0 V, 125 °C) |
| f_upper | −6.5 % (ff, 3.0 V, 125 °C) | −4.6 % (ss, 3.6 V, 27 °C) |
| hd3 | −5.9 dB (ff, 3.0 V, 125 °C) | +0.2 dB (fs, 3.6 V, −40 °C) |
| idd | −0.11 % (fs, 3.0 V, −40 °C) | −0.06 % (ss, 3.6 V, 125 °C) |

The sizing cases, now predicted without the layout's estimates, read f_upper −2.2 to −1.0 % from their schematic runs, where the 30 fF estimate had put them 15 to 18 % low.

On the values of the sign-off of the layout (2026-12-24 at 20:42 UTC, C extraction), `taskset -c 6,7 bin/germid predict cmut_amp` again found no miss in 345 comparisons. Over the 45 conditions the committed sizing read gain +0.19 to +0.46 dB, noise −4.0 to −2.9 %, f_lower −1.0 to +5.2 %, f_upper +36.6 to +40.6 % and hd3 −1.5 to +2.8 dB from the extracted netlist. The upper corner is over-predicted by the output wiring that the sizing underestimates (Layout).

On the RC values of 2026-12-25 (the short form and the full grid of Extraction), `taskset -c 2-7 bin/germid predict cmut_amp` found no miss in 345 comparisons. The noise now reads −8.2 to −5.5 % from the extracted netlist, because the sizing has no wiring resistance, and f_upper +37.6 to +41.9 %.

After the noise, tail current and output pole corrections alone (candidate 963 with 92 CIN units, same day), the comparison over the 45 conditions gave gain −0.05 to +0.40 dB, noise +0.4 to +6.4 %, f_lower −6.4 to −2.5 %, f_upper −18.2 to −13.5 %, hd3 −10.2 to −2.9 dB and idd −0.02 to +0.18 %, and the sizing cases' gain read +0.29 to +1.17 dB.

Before any of these corrections, on candidate 555 (`bin/germid predict cmut_amp` on the values of `.ci/run` on a clean clone, 2026-12-24), the same comparison over the 45 conditions gave gain −0.14 to +0.47 dB, noise +17.9 to +23.7 %, f_lower −11.1 to −3.9 %, f_upper −31.6 to −27.8 %, hd3 −11.8 to −3.9 dB and idd −11.4 to −4.5 %. The sizing cases leave hd3 to the committed sizing, to keep CI inside its time.


## Driving the sample-and-hold

bootstrap_sh takes the amplifier's outputs directly on the gates of its input followers, at the amplifier's own output level, and loads each output with at most the 70 fF of its cin row (19.33 fF at worst in its full grid on the layout's C extraction, commit 43cfc81). The channel that joins the two blocks is not built yet (`signoff/pending`).
