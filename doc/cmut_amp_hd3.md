# cmut_amp hd3 bench

The hd3 bench (`benches/cmut_amp_hd3.sp`) drives node in of the fixture with a 10 MHz sine of 20 mV peak. EP and EN turn it into 20 mV peak differential at INP and INN, about VDD/2. The deck checks its DC point like every cmut_amp deck and then runs a transient from that point at 50 steps a period, with both the step and tmax at 2 ns. The first 10 periods let the input coupling settle and are not saved. The next 2 periods are linearized onto the 2 ns grid, and v(outp) − v(outn) is written to `hd3.txt` (101 points, closed at both ends). The post script, `cmut_amp_post.tcl hd3 10e6`, takes the DFT at 10 and 30 MHz (`lib/germid/dft.tcl`) and prints hd3_dbc. The deck has no figure of its own, so it leaves `figures.txt` empty.

## Periods and steps

The reference is 100 periods at 200 steps a period, with the DFT over the last 10, at tt, 3.0 V, −40 °C. Each try is the bench with its tran line changed, run on the schematic of candidate 555 on 2026-12-24 with

    taskset -c 4,5 signoff sim CONFIG BENCH --schematic --corner tt --at vdd=3.0 --at temp=-40

where CONFIG is a scratch configuration with one bench a try. The time is the wall time of that command on two cores.

| Periods (settle + record) | Steps a period | HD3 (dBc) | From the reference (dB) | Time (s) |
|---|---|---|---|---|
| 90 + 10 | 200 | −47.628 | reference | 329 |
| 90 + 10 | 100 | −47.641 | −0.013 | 161 |
| 90 + 10 | 50 | −47.745 | −0.117 | 93 |
| 90 + 10 | 25 | −48.126 | −0.498 | 56 |
| 20 + 10 | 50 | −47.642 | −0.014 | 38 |
| 10 + 5 | 50 | −47.761 | −0.133 | 29 |
| 10 + 2 | 100 | −47.736 | −0.108 | 36 |
| **10 + 2** | **50** | **−47.805** | **−0.177** | **28** |
| 10 + 2 | 40 | −47.860 | −0.232 | 27 |
| 10 + 2 | 25 | −48.101 | −0.473 | 21 |
| 10 + 1 | 50 | −47.816 | −0.188 | 26 |
| 8 + 1 | 50 | −47.949 | −0.321 | 22 |
| 7 + 1 | 50 | −48.044 | −0.416 | 24 |
| 5 + 5 | 50 | −48.093 | −0.465 | 24 |

Times of the short runs spread by about 3 s between repeats, which is more than one period costs.

We read the table as follows.

- Too few periods and too few steps both make HD3 read lower than the reference, which flatters the amplifier.
- Settling sets most of the error. The record length matters little once the coupling has settled, and a record of one period reads within 0.02 dB of two.
- At 25 steps a period HD3 reads about 0.5 dB low even after 90 periods. Part of it comes from `linearize`, because the solver's points sit off the output grid and linear interpolation attenuates 30 MHz more than 10 MHz.
- The cheapest tries within 0.5 dB were 7 + 1 periods at 50 steps and 10 + 2 at 25 steps, 0.42 and 0.47 dB low. They leave almost nothing for other corners and save only 4 to 7 s, because the transient is not most of the time.

We chose 10 + 2 periods at 50 steps. It stays within 0.26 dB at every condition we checked against a reference of its own, below. At −40 °C on 2026-12-24 each reference was a 100-period run at 200 steps from t = 0 (ngspice on the deck that signoff wrote for that corner, with `tran 0.5n 10u 0 0.5n` and the whole wave written), with the DFT over its last 10 periods, and both ran with Sparse. At tt that way gives −47.628 dBc, as the signoff run does. The other rows were run on 2026-12-25 on the schematic of candidate 963 with KLU, the bench beside the test's reference deck (90 + 10 periods at 100 steps, DFT over the last 10), with

    taskset -c 6,7 signoff sim CONFIG hd3 hd3_reference --schematic --corner C --at vdd=V --at temp=T -j 2

where CONFIG is `tests/cases/hd3/hd3.toml` with `signoff/cmut_amp_full.limits.toml` included in place of the short form, and the scratch decks of the next section added as further benches.

| Condition | Reference | Reference (dBc) | Bench (dBc) | From the reference (dB) |
|---|---|---|---|---|
| tt, 3.0 V, −40 °C | 200 steps, Sparse | −47.628 | −47.805 | −0.177 |
| ss, 3.0 V, −40 °C | 200 steps, Sparse | −47.647 | −47.783 | −0.136 |
| sf, 3.0 V, −40 °C | 200 steps, Sparse | −47.690 | −47.885 | −0.195 |
| tt, 3.0 V, −40 °C | 100 steps, KLU | −47.588 | −47.782 | −0.194 |
| ss, 3.0 V, 125 °C | 100 steps, KLU | −51.767 | −51.981 | −0.214 |
| sf, 3.0 V, 125 °C | 100 steps, KLU | −51.364 | −51.429 | −0.065 |
| tt, 3.3 V, 125 °C | 100 steps, KLU | −52.157 | −52.412 | −0.255 |

The worst row, tt at 3.3 V and 125 °C, leaves 0.245 dB to the 0.5 dB of the test. In the same runs the reference over 200 periods (190 + 10 at 100 steps) read −51.820, −51.408 and −52.195 dBc at the three conditions at 125 °C, within 0.06 dB of the 100-period reference, so that reference has settled there.

## Settling at 125 °C

A run at review compared the HD3 of periods 0 to 20 with that of periods 20 to 40 and found them up to 1.1 dB apart at ss, 3.0 V, 125 °C, against at most 0.12 dB at −40 °C. We repeated that comparison in the runs above with a scratch deck that runs 200 periods at 100 steps from the DC point and writes the whole wave, and took the DFT of `lib/germid/dft.tcl` over windows of it.

| Condition | Periods 0 to 20 (dBc) | 1 to 20 (dBc) | 20 to 40 (dBc) |
|---|---|---|---|
| ss, 3.0 V, 125 °C | −53.084 | −51.791 | −51.771 |
| sf, 3.0 V, 125 °C | −52.109 | −51.430 | −51.342 |
| tt, 3.3 V, 125 °C | −52.811 | −52.270 | −52.191 |
| tt, 3.0 V, −40 °C | −47.541 | −47.908 | −47.514 |

The gap at 125 °C comes from period 0, the start from the DC point, which the bench discards. Without it the two windows agree within 0.1 dB. The slow part of the settling is at −40 °C, where periods 1 to 20 read 0.39 dB low. There period 0 pulls the other way and hides that drift in the window from 0 to 20.

Longer settling does not bring the bench closer at 125 °C either. At ss, 3.0 V, 125 °C the bench with its settling changed and 2 periods recorded at 50 steps read as follows, in the same run as the table of conditions.

| Settling periods | 10 | 15 | 20 | 25 | 30 | 40 | 50 | 60 | 80 |
|---|---|---|---|---|---|---|---|---|---|
| HD3 (dBc) | −51.981 | −51.699 | −51.744 | −51.784 | −51.807 | −51.699 | −51.787 | −51.886 | −51.611 |
| From the reference (dB) | −0.214 | +0.068 | +0.023 | −0.017 | −0.040 | +0.068 | −0.020 | −0.119 | +0.156 |

The spread has no trend with length. It comes from where the solver's points fall at 50 steps a period, because the same scratch deck at 50 steps gives 2-period windows that spread as widely after period 2 (−52.121 to −51.588 dBc at this condition). We therefore kept 10 + 2 periods.

## Run time

The chosen bench was timed at all five corners at 3.0 V, −40 °C, twice, with the signoff command above and `--corner` set to each (2026-12-24, 07:25 and 07:28 UTC).

| Corner | First run (s) | Second run (s) | hd3_dbc |
|---|---|---|---|
| tt | 33.5 | 29.4 | −47.805 |
| ss | 33.4 | 26.4 | −47.783 |
| sf | 30.5 | 23.9 | −47.885 |
| ff | 27.9 | 22.1 | −48.049 |
| fs | 24.4 | 28.0 | −47.788 |

ss and sf are no slower than tt here, and no corner is clearly the slowest. A condition takes 22 to 34 s, so the 45 conditions take about 10 minutes on two cores.

Most of that time was not the transient. The deck's op and the transient's own operating point each took about 8 s, because ngspice used Sparse 1.3 for this circuit of 2633 equations, the 12 periods about 9 s and signoff about 3 s. The deck therefore sets `.option klu`. With it the same condition took 6.2 s and read −47.782 dBc against −47.805 dBc with Sparse (`taskset -c 0,1 signoff sim signoff/cmut_amp.toml hd3 --schematic --corner tt --at vdd=3.0 --at temp=-40`, 2026-12-24). We set KLU in this deck alone: ngspice 45 refuses a noise analysis under KLU, and the op, gain and band decks ran no faster with it (2.26 against 2.25 s and 3.91 against 4.09 s at tt, 3.3 V, 27 °C). The study above was run with Sparse.

The deck runs Sparse again since the amplifier signs off on the RC extraction (`doc/cmut_amp.md`, Extraction). KLU stalls on the RC netlist, and the nodeset of the stacks' inner nodes has taken the op out of gmin stepping, which was what made Sparse slow. The times above and below are of the KLU deck.

At 125 °C a condition takes longer. With KLU on the schematic of candidate 963, `taskset -c 6,7 signoff sim CONFIG hd3 --schematic --corner ss --at vdd=3.0 --at temp=125 -j 2` (CONFIG as above) took 18.9 and 19.8 s on 2026-12-25 at 03:40 UTC, where tt, 3.0 V, −40 °C took 12.2 s on the same cores at 03:10 UTC (`tests/cases/hd3/hd3.toml`, bench hd3 alone).

## Test

`tests/hd3.test` runs the bench and `tests/cases/hd3/cmut_amp_hd3_reference.sp` through `signoff sim` with `tests/cases/hd3/hd3.toml`, both at once, at tt, 3.0 V, −40 °C. It passes when they agree within 0.5 dB and fails when either run fails. The reference deck is the bench over 100 periods at 100 steps, with the DFT over the last 10, which took half the time of 200 steps and read 0.013 dB away. Both used KLU in the runs below, and both run Sparse since the RC extraction. On 2026-12-24 the test passed in 48.5 s on two cores (`taskset -c 0,1 tclsh tests/all.tcl -file hd3.test`), and on 2026-12-25 at 03:41 UTC in 93.8 s on cores 6 and 7 (`taskset -c 6,7 tclsh tests/all.tcl -file hd3.test`), with the short form of `signoff/cmut_amp.limits.toml` included unchanged.
