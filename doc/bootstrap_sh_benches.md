# bootstrap_sh benches

The sample-and-hold is held to three binding rows: gate_stress from the stress bench, idd from the supply bench and cin from the input bench. Each deck includes germid's nodeset (`netlists/bootstrap_sh.nodeset`) and the fixture `benches/bootstrap_sh_fixture.inc`, which holds VDD, VSS, the 10 µA IBIAS sink drawn from VDD, and XDUT. The inputs and CLK are driven by each deck.

Every figure below comes from the schematic of candidate 577 (`netlists/bootstrap_sh.spice` from `germid netlist bootstrap_sh`, commit c8a1312), run by signoff 1.6c with ngspice 45.

## Operating point

CH and the inner node of the kick cascode are held by leakage alone while CLK is low. Without help the op reaches its point only through ngspice's transient fallback at tt and at −40 °C, and with the nodeset it fails outright at ff, 3.6 V, −40 °C. The fixture therefore sets `rshunt=1e13`, with which the op converged without the fallback at all 63 conditions of the full grid. The shunt lowers CH's rest level in hold by about 40 mV at 125 °C. At the three 125 °C conditions of the short form, where the op converges without it, the stress figure moved by 0.2 to 0.6 mV.

With reltol 1e-4 the op fell back to the transient op at four of the six short-form conditions even with the shunt, so no deck tightens reltol.

## Stress bench

`benches/bootstrap_sh_stress.sp` starts from the DC point with CLK low, holds it low for 1 µs and then clocks 10 periods of 25 ns (tracking while CLK is high, 0.2 ns edges). The inputs carry full scale about VDD − 0.45 V, 0.25 V peak on each side in antiphase at 10.039 MHz. The phase puts INP at its peak at the first rising edge, where the step from CH's rest level is largest. The transient runs with steps of at most 0.1 ns and trtol 0.1. The deck writes every solver point of 16 node voltages from t = 0 to `stress.txt` and its clock to `clock.txt`.

The post script (`benches/bootstrap_sh_post.tcl stress`, procedures in `lib/germid/sample.tcl`) takes gate_stress_v as the largest |Vgs|, |Vgd| or |Vds| at any point of the run of these devices, on both sides:

| Device | Drain | Gate | Source |
|---|---|---|---|
| MC | T | G | VDD |
| MP | G | X | T |
| MW (switch) | F | G | OUT |
| MI | B | G | F |
| MX | X | G | B |
| MGC | G | VDD | D |

Before it prints, the script checks every sample. The falling CLK edge is taken where CLK crosses half of VDD. At that instant the switches' differential input FP − FN is compared with the held OUTP − OUTN 2 ns later, after the switch has opened. We take 2 ns because in the short-form run below the held value 1, 2 and 10 ns after the edge agreed within 0.1 mV at every condition, while 0.5 ns after it was still up to 5.9 mV off (ss, 3.0 V, 125 °C), and the extracted netlist will open the switch later still. A difference over 50 mV, a record that is missing, empty, garbled or shorter than the run, or a number of falling edges other than the run's periods, prints no figure and ends the script with an error. The script also prints sample_error_mv, the largest difference, which no row judges.

### Step and count

The peak of the run lies at the first rising edge after the hold, on MP's gate-drain at every short-form condition, and lasts tens of picoseconds. We compared the bench's settings with steps of at most 0.01 ns, both over the hold and four periods, at ff, 3.6 V, 125 °C with cap_wcs.

| Steps | gate_stress_v (V) | From 0.01 ns (mV) | Time, one core (s) |
|---|---|---|---|
| at most 0.01 ns, trtol 7 | 3.21874 | reference | 158.7 |
| at most 0.1 ns, trtol 7 | 3.15295 | −65.8 | 13.1 |
| at most 0.1 ns, trtol 1 | 3.19221 | −26.5 | 16.1 |
| at most 0.1 ns, trtol 0.3 | 3.21681 | −1.9 | 16.8 |
| **at most 0.1 ns, trtol 0.1** | **3.21927** | **+0.5** | **14.5** |

With trtol 0.1 the figure also lay 1.0 mV above the 0.01 ns runs at tt (2.82620 against 2.82519 V) and at ss, 3.0 V, −40 °C (2.46237 against 2.46135 V).

Runs of the same deck with 200 periods at tt, at ss, 3.0 V, −40 °C and at ff, 3.6 V, 125 °C with cap_wcs gave the same gate_stress_v as the 10-period bench. From the third period on, each period's largest voltage settled, and the greatest over periods 2 to 9 lay within 0.1 mV of the greatest over periods 10 to 199. The largest sample difference over 200 edges was at most 0.3 mV above that of the first 10 edges. Ten periods therefore cover the first edge, the settled clocking and the four input phases at which 10.039 MHz is sampled.

## Supply bench

`benches/bootstrap_sh_supply.sp` starts from the DC point, holds CLK low for one period and clocks 12 periods of the same full-scale input about VDD − 0.55 V, the amplifier's typical output level. The post script (`bootstrap_sh_post.tcl supply`) integrates −I(VDD), IBIAS included, by the trapezoid rule over the last 8 whole periods (from 125 to 325 ns) and prints idd_ua. Runs of 100 periods at tt, at ss, 3.0 V, 125 °C and at ff, 3.6 V, −40 °C with cap_wcs settled within the third period. Their average over periods 4 to 11 lay within 0.001 µA of the average over periods 4 to 99.

## Input bench

`benches/bootstrap_sh_input.sp` holds CLK low and both inputs at VDD − 0.55 V, and runs one AC point at 10 MHz with 1 V on INP and then on INN. Each side's capacitance is −Im(I)/(2πf), and cin_ff is the larger of the two.

As a check by hand at tt, ngspice's op values for one follower finger are Cgs 2.40 fF plus 0.81 fF of overlap, Cgd −0.05 fF plus 0.75 fF of overlap, and Cgb 0.33 fF. With the follower's gain of 0.846 at 10 MHz, the ten fingers present 10 × (0.70 + 3.22 × 0.154 + 0.33) = 15.3 fF, against 17.0 fF from the bench. From the kit's oxide of 7.43 nm alone, each finger has 5.6 fF of gate, so the follower's gate totals 56 fF before its gain bootstraps most of it away. The test `sample-cin-ramp` compares the bench with a second simulation, below.

## SFDR bench

`benches/bootstrap_sh_sfdr.sp` drives INP and INN through 100 Ω each from sources at VDD − 0.55 V, 0.25 V peak in antiphase (1 V peak-to-peak differential), at 257/1024 of 40 MHz (10.0390625 MHz). CLK starts clocking at t = 0 from the DC point, rising at each multiple of 25 ns and tracking for half the period. After 16 periods the deck takes 1024 held samples, one 20 ns into each period, 7.3 ns after CLK has fallen. `linearize` puts one point at each sample time, and the deck writes OUTP − OUTN there to `sfdr.txt` and its clock (period, first and last sample, count and bin) to `clock.txt`.

The post script (`bootstrap_sh_post.tcl sfdr`) checks that the record holds exactly the 1024 samples at the clock's times and takes the amplitude of bins 0 to 511 by a direct DFT sum with no window, which is exact because the record is coherent. sfdr_db is the carrier in bin 257 over the largest other bin from 1 to 511. The script also prints the spur's bin and the carrier's amplitude, which no row judges, and writes `spectrum.txt` for the plot. Because bin 257 lies near a quarter of the sample rate, the odd harmonics fold back beside the carrier: the third into bin 253 and the fifth into bin 261. At every run so far the largest spur was the third harmonic.

A run of 64 settling periods gave the same figure as 16 to 0.0001 dB at tt (steps of at most 0.1 ns, trtol 7).

### Steps

The third harmonic lies about 70 dB under the 0.43 V carrier, some 130 µV. We ran the deck at tt, 3.3 V, 27 °C with several step settings. Each run had one core, while up to seven other runs shared the machine, so the times compare only roughly.

| Steps | sfdr_db | From 0.05 ns, trtol 0.1 (dB) | Time, one core (s) |
|---|---|---|---|
| at most 0.25 ns, trtol 7 | 69.40 | −0.90 | 433 |
| at most 0.1 ns, trtol 7 | 73.51 | +3.20 | 564 |
| at most 0.05 ns, trtol 7 | 70.10 | −0.21 | 1080 |
| at most 0.1 ns, trtol 1 | 70.55 | +0.25 | 592 |
| at most 0.25 ns, trtol 0.3 | 70.37 | +0.06 | 539 |
| at most 0.5 ns, trtol 0.1 | 70.28 | −0.03 | 630 |
| **at most 0.25 ns, trtol 0.1** | **70.28** | **−0.02** | **723** |
| at most 0.05 ns, trtol 0.1 | 70.31 | reference | 1222 |
| at most 0.1 ns, trtol 7, reltol 1e-4 | 70.29 | −0.02 | 656 |
| at most 0.1 ns, trtol 7, reltol 1e-5 | 70.26 | −0.05 | 1131 |
| at most 0.05 ns, trtol 7, reltol 1e-4 | 70.32 | +0.01 | 1010 |

The default trtol of 7 leaves the figure spread over 4 dB, not converging with the step. With trtol 0.1, or with reltol 1e-4 and below, the runs agree within 0.06 dB. The bench keeps the default reltol, because a tighter one made the op fall back to ngspice's transient op at four of the six short-form conditions of the stress bench, and uses at most 0.25 ns with trtol 0.1.

## Results

`taskset -c 5-7 signoff run signoff/bootstrap_sh.toml` on 2026-12-25 met every row on the schematic at all six short-form conditions.

| Condition | gate_stress (V) | Largest sample difference (mV) | cin (fF) | idd (µA) |
|---|---|---|---|---|
| tt, 3.3 V, 27 °C | 2.8262 | 6.37 | 17.00 | 201.78 |
| ss, 3.0 V, −40 °C | 2.4624 | 3.48 | 17.03 | 186.92 |
| ss, 3.0 V, 125 °C | 2.5082 | 7.71 | 17.27 | 185.52 |
| ff, 3.6 V, −40 °C, cap_wcs | 3.1584 | 5.70 | 16.88 | 224.12 |
| ff, 3.6 V, 125 °C, cap_wcs | 3.2193 | 9.22 | 17.05 | 217.62 |
| ss, 3.6 V, 125 °C, cap_wcs | 3.1192 | 8.92 | 16.70 | 206.04 |
| Limit | ≤ 3.3 | ≤ 50 (no figure past it) | ≤ 70 | ≤ 300 |

The stress has 81 mV of margin at ff, 3.6 V, 125 °C with cap_wcs. `signoff run signoff/bootstrap_sh_full.toml --only spec` over the full grid's 63 conditions found the same worst stress there, the largest cin at ff, 3.0 V, 125 °C (17.62 fF) and the largest idd at ff, 3.6 V, −40 °C with cap_wcs (224.12 µA). It took 13 min 20 s on three cores.

With the views written (`make netlist`) and the faults planted, `taskset -c 2-7 signoff run signoff/bootstrap_sh.toml` on 2026-12-25 (14:47 UTC, 1 min 42 s) ended SIGNOFF OPEN. rebuilt passed, drc, lvs and pex had nothing to judge without a layout, and the three rows stand open under their pending rows because they are met on the schematic only.

## Run times

Each time is the wall time of `taskset -c 5,6 signoff sim signoff/bootstrap_sh.toml BENCH --schematic --corner tt` with the bench alone, in two repeats. The short form is `signoff run signoff/bootstrap_sh.toml`, once on two cores and twice on three.

| Bench | Analysis | Time (s) |
|---|---|---|
| stress | op, transient of 1.25 µs | 17.9, 20.4 |
| supply | op, transient of 0.325 µs | 8.6, 8.6 |
| input | op, two AC points | 1.0, 1.1 |
| short form | 6 conditions of the three benches | 92.6 on cores 5 and 6; 76.3 and 57.4 on cores 5 to 7 |
| short form with sfdr and the faults | the above, one sfdr run at tt, four faults | 1030 in `.ci/run` on commit 781c2e6, cores 0 and 1, with other jobs on the rest (`doc/ci.md`) |
| sfdr | op, transient of 26.0 µs, 1024 samples | 706.9 on cores 2 and 3 |

## Tests

`tests/sample.test` holds the procedures to hand-written records in `tests/cases/sample`: the greatest voltage with unequal values in both orders, samples 49 and 51 mV from their input, a switch that never turns on, the supply average against a hand calculation, and missing, empty, garbled and short records. Two tests run signoff at tt on the schematic. One adds ngspice's own `meas ... max` of every terminal pair to the stress deck and holds gate_stress_v to the largest of them within 0.2 mV. The other drives INP with a 50 mV ramp in 10 ns and holds cin_ff to the ramp's current over its slope within 3 % (17.11 fF against 17.00 fF).

`tests/sfdr.test` holds the SFDR to records written by `tests/cases/sfdr/records.tcl`:

- a carrier of 0.5 V in bin 257 with a spur 60 dB down in bin 253 and 0.1 V of DC gives 60.000 dB, and the same samples through ngspice's `fft` with a rectangular window give the same figure within 0.1 dB and the same spur bin (both 60.000 dB);
- spurs 60 and 70 dB down in bins 1 and 511, in both orders, and a tie, where the lower bin stands;
- records of 1023 samples, garbled or missing records, a clock without the bin, and sample times 1.1 parts in 10^6 off the period or 1.1 parts in 10^9 off the first or last sample fail, while 0.9 parts pass.

Two more tests stand in for the sink_starved fault, which signoff cannot judge (Faults, below). They run the sfdr deck itself with a record of 64 samples and the tone in bin 17 (10.625 MHz) at tt. The netlist gave 70.79 dB and a copy with the patch 29.00 dB, both with the third harmonic largest, and the tests hold them at or over and under 60 dB. Both take 90 s together on two cores.

## Faults

| Fault | Patch | Must fail | Result |
|---|---|---|---|
| switch_stuck | both switch gates on VL in the netlist | spec gate_stress | the sample check refuses every held sample (293.9 mV from the switches' input at tt) and no figure is printed, which signoff counts as an error and not as a catch; listed as a tool item |
| boost_oversize | CB doubled in the netlist | spec gate_stress | not caught: 3.2195 V at ff, 3.6 V, 125 °C with cap_wcs against 3.2193 V unpatched, because the greatest stress is MPP's gate-drain on the first rising edge and not the boost; listed with that figure |
| stress_equation | germid's stress prediction takes the boost as VDD − VL | `tclsh tests/all.tcl -file bootstrap_sh.test` | caught: the sizing just inside 3.3 V (bootstrap-stress-inside) fails |
| sink_starved | 3 of the 12 chains of each follower sink kept in the netlist, a quarter of the current | spec sfdr | signoff runs the row alone and reports that the check judged nothing, because a stretch row is printed as a note and never judged; listed as a tool item. The full bench at tt gave 30.62 dB with the patch, the third harmonic largest (`signoff sim` on a patched copy), and `tests/sfdr.test` (sfdr-sink-starved) stands in |

With the layout in the short form (CI of commit 43cfc81, 2026-12-25) the spec runs on the C extraction, which the netlist patches of switch_stuck and boost_oversize do not reach. boost_oversize then left gate_stress at 3.1108 V at ff, 3.6 V, 125 °C with cap_wcs, with and without the patch. Under switch_stuck every stress run ended with ngspice's ".nodeset syntax error" on v(xdut.mpr_1_1), where the clean run converged, and we have not found why. Both patches need the same change in the layout script, as cmut_amp's input_pair has, and stand in `signoff/pending` until then. sink_starved is judged by nothing in signoff either way.

## Not covered yet

- The extracted netlist, on which the peak at the first edge and the 2 ns delay of the sample check must be compared again.
