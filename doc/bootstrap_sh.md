# bootstrap_sh

bootstrap_sh is the pseudo-differential sample-and-hold after the amplifier. Each side is an NMOS source follower MS into a bootstrapped NMOS switch MW after Abo and Gray, which samples onto a MIM hold capacitor CH. The block tracks while CLK is high and holds while it is low, at 40 MS/s.

- **Follower.** MS (drain on VDD, bulk on VSS) shifts the amplifier's output down by one VGS and drives CH through the switch. Its sink MSB is mirrored from IBIAS through the diode MBB.
- **Boost.** While CLK is low the boost capacitor CB charges between VDD (through the PMOS MC, whose gate is the switch gate G) and the held rail VL (through ML). The switch gate is pulled down to VL through MGD under the cascode MGC, and MU holds the gate X of the PMOS MP at VDD. While CLK is high the kick MK (under the cascode MKC) pulls X down to CB's bottom plate B, MP joins CB's top plate T to G, and MI joins B to the follower's output F. G then sits near F plus (VDD − VL)·CB/(CB + Cp), where Cp is the gate's load. MX keeps X on B while G is high. MC and MP sit in n-wells on T.
- **Rail.** VL is the NMOS diode MVL fed by MVP, a PMOS mirror of MPR, and decoupled by CVL (13 units). It stays near 0.6 V at DC and rises to about 1 V while clocking, as it takes back each hold's charge of B and G.
- **Clock.** Two inverters make CLKB and CLKD, which swing from VL to VDD, so that every clocked gate of a device on CB or G goes down to VL, not to VSS (shared design review, O4 and R3).

Every device is built of the leaf fingers, hvn_finger (2/0.6 µm) and hvp_finger (2/0.5 µm), and every capacitor of cmim_unit. There is no ideal element in the block. The benches supply IBIAS, CLK and the inputs.

## Pins

| Pin | Kind | Notes |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| INP, INN | input | follower gates, the amplifier's outputs, VDD − 0.67 to VDD − 0.44 V at DC; 1 V peak-to-peak differential at full scale |
| OUTP, OUTN | output | top plates of the hold capacitors |
| CLK | input | 40 MHz from VSS to VDD, tracks while high |
| IBIAS | input | 10 µA sunk from the bench into MBB, counted in the supply current |

The first inverter's gates take CLK from VSS to VDD. While CLK is low its PMOS MI1P sees the full supply between gate and source, 3.6 V at VDD = 3.6 V, above the 3.3 V rating of the hv devices (SG13G2 Process Specification, sections 2.4 and 2.5). Its NMOS MI1N has its source on VL, so it sees VDD − VL between gate and source. While CLK is low, CLKB is at VDD, so MI1N has the full supply between gate and drain. The second inverter's devices, whose gate CLKB swings from VL to VDD, see VDD − VL. The stress row counts only the devices on a boosted node (T or G), so it sees neither MI1P nor MI1N.

## Sizing

`germid size bootstrap_sh` (`designs/bootstrap_sh.tcl`, `lib/germid/bootstrap_sh.tcl`) searched 1152 candidates at the 45 conditions of the full grid on 2026-12-25 and chose candidate 577. At each condition germid solves:

- the follower's output at rest and over full scale about the amplifier's lowest, typical and highest output levels, which must stay between 1.25 and 2.10 V;
- the switch's on-resistance from the tables at the clocked boost, over the follower's output range, and the tracking corner 1/(2π(1/gm + Ron)·CH), which must reach 3 times the 15 MHz band edge;
- the sink current, which must discharge CH through a fall of 0.17 V within a quarter of the track phase (shared design review, D4);
- VL at DC from the rail current and while clocking from the charge that each hold returns;
- CB as boost_ratio times the largest gate load Cp, but never more than keeps the boost of the first edge after a pause (VL at DC, MIM at +10 %) plus the 0.19 V hold step at or under 3.2 V;
- CH from kT/C, 105 µV differential at 125 °C;
- the stress, the greatest of the switch's gate-drain drop on the first edge after a pause with MIM at +10 % plus the hold step, VDD − VL in hold (MC gate-source), and the top plate above VDD (MC drain-source);
- the supply current, from the bias branches, the sinks and each cycle's charge of CB, the switch gates, CH and the clock drivers.

germid refuses a chosen candidate whose predicted stress passes 3.3 V at any condition and names the device, its terminals and the condition. `tests/bootstrap_sh.test` checks the refusal at 10 mV either side of the rating, the boost against a hand calculation, and the predicted boost at tt, 3.3 V, 27 °C against a transient of the netlist (2.03 V predicted while clocking, 2.19 V in mid-track, on 2026-12-25).

| Device | Cell | npar × nser | W/L (µm) |
|---|---|---|---|
| MSP, MSN (follower) | hvn_finger | 10 × 1 | 20/0.6 |
| MSBP, MSBN (sink) | hvn_finger | 12 × 2 | 24/1.2 |
| MWP, MWN (switch) | hvn_finger | 4 × 1 | 8/0.6 |
| MCP, MCN | hvp_finger | 8 × 1 | 16/0.5 |
| MPP, MPN | hvp_finger | 2 × 1 | 4/0.5 |
| MIP, MIN, MLP, MLN, MGCP, MGCN, MGDP, MGDN | hvn_finger | 2 × 1 | 4/0.6 |
| MXP, MXN, MKCP, MKCN, MKP, MKN | hvn_finger | 1 × 1 | 2/0.6 |
| MUP, MUN | hvp_finger | 1 × 1 | 2/0.5 |
| MBB | hvn_finger | 2 × 2 | 4/1.2 |
| MBR | hvn_finger | 1 × 2 | 2/1.2 |
| MPR | hvp_finger | 1 × 4 | 2/2 |
| MVP | hvp_finger | 2 × 4 | 4/2 |
| MVL | hvn_finger | 4 × 1 | 8/0.6 |
| MI1P, MI2P | hvp_finger | 2 × 1 | 4/0.5 |
| MI1N, MI2N | hvn_finger | 1 × 1 | 2/0.6 |
| CBP, CBN | cmim_unit | 3 units | 0.45 pF |
| CHP, CHN | cmim_unit | 7 units | 1.06 pF |
| CVL | cmim_unit | 13 units | 1.97 pF |

The predicted worst condition of each row, from `germid worst build/bootstrap_sh/predicted.csv signoff/bootstrap_sh_full.limits.toml`:

| Row | Limit | Predicted worst | Condition |
|---|---|---|---|
| gate_stress | ≤ 3.3 V | 3.00 V | ff, 3.6 V, 125 °C |
| cin | ≤ 70 fF | 12.4 fF | ff, 3.0 V, 125 °C |
| idd | ≤ 300 µA | 255.7 µA | ff, 3.6 V, −40 °C |
| sfdr (stretch) | ≥ 60 dB | not predicted | |

Across the 45 conditions the clocked boost runs from 1.77 to 2.31 V, the switch's on-resistance up to 987 Ω and the tracking corner down to 57.0 MHz (ss, 3.0 V, 125 °C). The least level room is 10 mV at the bottom (ss, 3.0 V, 27 °C) and 18 mV at the top (ff, 3.6 V, −40 °C), and the least slew room 4.6 %.

## First cut and the clock edges

A hand-written first cut with the same topology was run in an ngspice deck of our own at ff, 3.6 V, 125 °C with MIM at cap_wcs. It reached 3.71 V between G and X on the first rising edge. A long MU (one chain of 8 fingers) coupled the rising CLKD into X and lifted it 0.56 V over VDD, and the kick then pushed charge into the floating CB. We made MU a single finger, gave the rail twice the current and MVL four fingers instead of ten, so that VL at DC rose from 0.49 to 0.60 V. The same deck then measured 3.17 V at that condition, 2.79 V at tt, 3.3 V, 27 °C and 2.43 V at ss, 3.0 V, −40 °C on germid's netlist. Delaying the kick behind two more inverters made it worse (3.43 V) and was not kept.

## Sign-off on the schematic

`signoff/bootstrap_sh.toml` runs the short form on the schematic (`layout = ""`), and CI runs it. The benches and their notes are in `doc/bootstrap_sh_benches.md`. The simulated worst of each row at the six short-form conditions (`taskset -c 5-7 signoff run signoff/bootstrap_sh.toml`, candidate 577, 2026-12-25) and over the full grid's 63 conditions (`signoff run signoff/bootstrap_sh_full.toml --only spec`, same day):

| Row | Limit | Predicted worst | Short form | Full grid |
|---|---|---|---|---|
| gate_stress | ≤ 3.3 V | 3.00 V, ff, 3.6 V, 125 °C | 3.219 V, ff, 3.6 V, 125 °C, cap_wcs | 3.219 V, same condition |
| cin | ≤ 70 fF | 12.4 fF, ff, 3.0 V, 125 °C | 17.27 fF, ss, 3.0 V, 125 °C | 17.62 fF, ff, 3.0 V, 125 °C |
| idd | ≤ 300 µA | 255.7 µA, ff, 3.6 V, −40 °C | 224.1 µA, ff, 3.6 V, −40 °C, cap_wcs | 224.1 µA, same condition |

- The stress bench's worst is MPP's gate-drain on the first rising edge after CLK was held low for 1 µs, 219 mV above germid's prediction. germid's terms are the switch at turn-on, MC in hold and the top plate above VDD, and they do not model the edge, where X and G part before the kick has pulled X down.
- germid predicts cin 30 % low at its worst condition. It counts only the follower's Cgd and (1 − gain)·Cgs, and the cause of the rest is not settled.
- germid predicts idd 14 % high at its worst condition. The cause is not settled.

The short form on the C extraction of the layout meets every row (Layout, below), so its rows left `signoff/pending`, and so did the full grid's after its run on the extraction (SFDR, below).

## SFDR

The sfdr bench (`doc/bootstrap_sh_benches.md`, SFDR bench) takes 1024 held samples of a full-scale 10.039 MHz tone driven through 100 Ω per side. The row asks for 60 dB at tt, and the short form runs it there. We ran the same deck at the slow hot and fast cold ends as well, outside the gate.

| Condition | SFDR (dB) | Largest spur | Carrier, differential (V peak) | Run |
|---|---|---|---|---|
| tt, 3.3 V, 27 °C | 70.28 | bin 253, the third harmonic | 0.4265 | `taskset -c 2,3 signoff sim signoff/bootstrap_sh.toml sfdr --schematic --corner tt`, 2026-12-25, and the short form in `.ci/run` on commit 781c2e6 |
| ss, 3.0 V, 125 °C | 72.42 | bin 253 | 0.4087 | `signoff sim signoff/bootstrap_sh_full.toml sfdr --schematic --corner ss --at vdd=3.0 --at temp=125`, 2026-12-25 |
| ff, 3.6 V, −40 °C | 71.74 | bin 253 | 0.4358 | the same with `--corner ff --at vdd=3.6 --at temp=-40`, 2026-12-25 |

`make signoff-full-sh` on commit 781c2e6 ran the row at its 28 full-grid conditions (every corner at 3.0 and 3.6 V, −40 and 125 °C) in 75.5 minutes on six cores (`doc/signoff/bootstrap_sh_full.md`). The least SFDR was 63.25 dB at sf, 3.0 V, −40 °C, and the greatest 89.78 dB. The four conditions under 66 dB are all at 3.0 V and −40 °C (sf 63.25, ss 64.56, tt 65.24, ff 65.43 dB), where the boost is least, and the third harmonic was the largest spur there.

On the C extraction of the layout, `make signoff-full-sh` on commit 43cfc81 (75.3 minutes on six cores) met gate_stress (3.111 V, ff, 3.6 V, 125 °C, cap_wcs), cin (19.33 fF, ff, 3.0 V, 125 °C, cap_wcs) and idd (256.01 µA, ff, 3.6 V, −40 °C, cap_wcs) at all 63 conditions. The SFDR fell to 58.40 dB at ss, 3.0 V, 125 °C with cap_wcs, under the 60 dB row, and to 60.47 dB at ss, 3.6 V, 125 °C with cap_wcs. It reached 76.14 dB at best, and the third harmonic was the largest spur at every condition. The hot conditions with MIM at its worst case lost the most. CH's 7 units at cap_wcs (1.167 pF) and the 50 fF of extracted wiring on OUTP need 1.217 pF × 0.17 V / 3.125 ns = 66.2 µA for the slew of D4, over the 62.1 µA that germid gives the sink there. No run has confirmed that cause yet, and the miss stands in `signoff/pending`. The table is `doc/signoff/bootstrap_sh_full.md`. Its run ended SIGNOFF FAIL only because three rows of `signoff/pending` still named the gate_stress, cin and idd rows that it met, and those rows were then removed.

![Held-sample spectrum at tt](bootstrap_sh_spectrum.png)

The plot is drawn by `make sfdr-plot` (`doc/bootstrap_sh_plots.tcl`, gnuplot) from the short form's `spectrum.txt` at tt, here that of `.ci/run` on commit 781c2e6. The bins away from the carrier lie near −130 dBc. With steps of at most 0.1 ns and trtol 7 the same bins lay under −160 dBc, so we take that floor for the error of the solver's steps, not for the circuit. The odd harmonics fold back beside the carrier, because bin 257 lies near a quarter of the sample rate.

The follower's sink is sized for slewing as the shared design review (D4) asks. It must discharge CH with its 30 fF of wiring estimate, 1.09 pF, through the largest fall of one side in one hold, 0.17 V, within a quarter of the track phase, 3.125 ns. That needs 59.4 µA. The sink's twelve chains mirror 60 µA from the two chains of MBB at 10 µA, and germid's tables give 62.1 µA at ss, 3.0 V, 125 °C, where the room is least (4.6 %). On the schematic, SFDR stays above 70 dB at both ends, so the sink was not resized. With the sink cut to a quarter (the sink_starved fault) the slew takes the whole track phase, and the fault's SFDR is given in the bench notes.

## Layout

![bootstrap_sh layout](bootstrap_sh_layout.png)

`germid layout bootstrap_sh` writes `layout/bootstrap_sh.tcl` from the sizing and the floorplan in `designs/bootstrap_sh.tcl`, and `make layout` has Magic run it to tile the leaf cells into `build/bootstrap_sh/bootstrap_sh.mag`. The rows, tracks, rings and MIM arrays are those of cmut_amp (the cmut_amp notes, Layout). signoff gives the area of candidate 577 as 50,675 µm² (192.0 × 263.9 µm). The picture is drawn by `make layout-png`.

The two sides are mirror images about a channel of vertical Metal4 lines between them. The floorplan names the P side only, and the N side takes each device, capacitor and side net with its last P turned into N. germid refuses the floorplan if an N device or capacitor differs from its P counterpart in cell, size or wiring. An N group is the P group reflected: its rows stand against the ring's right side in reversed order, its tracks and ring tie leave to the left, and each net keeps the track that it has on the P side, so that the tracks of the shared nets meet only on their own lines. The leaf cells are not flipped, so a chain keeps its order and the two fingers of an MSB chain change places within the chain's mirrored slot. `tests/layout.test` holds every finger and unit of the committed script to its mirror place within one 5 nm grid step.

| Level, bottom up | P side | Rows | Ring and well |
|---|---|---|---|
| CH | CHP | 4 columns of 2 units, one dummy unit at the top of an outer column | dummies on VSS |
| CB | CBP | 3 columns of 1 unit, both buses above | dummies on VSS |
| charge and boost | MCP, MPP | 1 row of 10 | n+, well on TP |
| switch | MWP, MIP, MXP | 1 row of 7, gates all on GP | p+ on VSS |
| pull-down and kick | MLP, MGDP; MKP, MGCP, MKCP | 2 rows of 4 | p+ on VSS |
| gate hold | MUP | 1 row of 1 | n+, well on VDD |
| follower | MSP | 1 row of 10 | p+ on VSS |
| sink | MSBP | 2 rows of 6 chains of 2 | p+ on VSS |

The base under both sides holds CVL (4 columns of 4 units, 3 dummy units) under the P side and the shared groups under the N side, bottom up: MBB, MBR and MVL in one row of 10, MI1N and MI2N, MPR and MVP in one row of 12, and MI1P and MI2P. Their rings are p+ on VSS and n+ with the well on VDD.

- **Wells on T.** MC and MP sit in one well on TP (TN), whose n+ ring ties to the TP line and carries no VDD. The nearest VDD well is MU's, with two groups of NMOS between them, and the wells of the two sides lie on either side of the channel.
- **Channel.** The P half runs TP GP BP XP KP DP OUTP FP INP from the P column inwards, the shared lines VSS IBIAS PR VL VDD CLK CLKB CLKD lie in the middle, and the N half is the mirror of the P half. The boosted lines stand next to their groups. VSS comes first among the shared lines, because CVL's bottom-plate bus reaches it from the left at the height of the shared groups' tracks, which come from the right.
- **Boosted nets.** CB lies right under the groups that carry T, G, B and X, with both of its buses on its upper side, and the groups are ordered so that T is met first. germid sums every Metal3 track and bus, TopMetal1 bus and Metal4 line of TP, GP, BP and XP and of their N counterparts, and refuses the layout if one passes the floorplan's 160 µm. BP is the longest, because its bus crosses the whole CB array.
- **Crossings.** germid refuses two Metal3 tracks or buses of different nets closer than 0.21 µm (M3.b), which is how a shared net's track from one column could meet another net's from the other.
- **Pins.** Every pin and every other net with a channel line is labelled on its Metal4 line, which covers every net that the stress bench probes (FP, FN, GP, GN, TP, TN, BP, BN, XP, XN, DP, DN and VL). `signoff extract` of the layout keeps all thirteen names.

| Net | P side (µm) | N side (µm) |
|---|---|---|
| T | 71.550 | 71.550 |
| G | 87.345 | 88.325 |
| B | 148.755 | 149.735 |
| X | 97.620 | 100.460 |

The two sides differ by up to 2.84 µm, because the fingers are not flipped, so the farthest via of a track stands at a different place in its finger.

### Sign-off of the layout

`taskset -c 6,7 signoff run signoff/bootstrap_sh.toml --only drc,lvs` (signoff 1.6c, 2026-12-25) passed both. The kit's deck found no violation in 10 s, LVS matched 181 devices and 8 ports in 2 s, and the run took 10.5 s on the two cores.

signoff's C-only extraction of the same layout (`signoff run signoff/bootstrap_sh.toml --only pex`, 653.6 fF of wiring in all), read with `germid wiring`, puts more on the switch gates and hold plates than the sizing assumed. The sizing has not been repeated with these figures.

| Net | Sizing estimate | Extracted, P and N |
|---|---|---|
| GP, GN | 20 fF | 28.33, 28.51 fF |
| OUTP, OUTN | 30 fF | 50.42, 50.31 fF |
| TP, TN | | 31.33, 30.90 fF |
| BP, BN | | 48.22, 48.76 fF |
| XP, XN | | 23.46, 24.45 fF |

The short form then ran on that C-only extraction (`taskset -c 6,7 signoff run signoff/bootstrap_sh.toml --only pex,spec`, 2026-12-25) and met every row. The configuration keeps signoff's default C extraction, where germid architecture (Verification, Short form and full grid) asks for RC, which is the next step. The three rows left `signoff/pending` after this run, which reported them met.

| Row | Limit | Schematic, short form | C extraction, short form |
|---|---|---|---|
| gate_stress | ≤ 3.3 V | 3.219 V, ff, 3.6 V, 125 °C, cap_wcs | 3.111 V, same condition |
| cin | ≤ 70 fF | 17.27 fF, ss, 3.0 V, 125 °C | 19.03 fF, same condition |
| idd | ≤ 300 µA | 224.1 µA, ff, 3.6 V, −40 °C, cap_wcs | 256.0 µA, same condition |
| sfdr (stretch) | ≥ 60 dB | 70.28 dB, tt | 78.45 dB, tt |

A lower stress is what the larger gate load does to the boost, and a higher supply current what the extracted wiring does to each cycle's charge, but neither change has been analysed further. The spec check took 1008 s on the two cores, 842 s of it the SFDR transient at tt, each stress run 32 to 46 s and each supply run 13 to 18 s.

Each layout fault was planted by signoff in a copy of the project, with the drc, lvs and faults checks of a scratch configuration holding only these two faults (2026-12-25):

| Fault | Patch | Caught by |
|---|---|---|
| pitch_bootstrap_sh | germid layout places the fingers of the switch groups at 1.485 µm | drc, 16 Act.b violations |
| labels_swapped | OUTP and OUTN labels exchanged in the committed script | lvs, FP and FN wired differently |

`make ring-check` found 16 closed rings around 188 transistors and no gap, and `make wide-metal-check` no violation in the block (2026-12-25).
