Design review
=============

The germid plan sizes the CMUT amplifier cmut_amp and the bootstrapped sample-and-hold bootstrap_sh that follows it, on the 3.3 V devices of IHP SG13G2.
This table holds one row for each finding of the Design review of the germid plan, each with the test or run that covers it and how far it is covered. The status of the first round's rows (O1 to R3) was last written before the benches and the layout were built, and is not renewed here.

.. list-table::
   :header-rows: 1
   :widths: 14 8 26 26 16 10

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - O1. The paper's bias ladder has no DC point
     - high
     - At 3.0 V, ss, −40 °C the stack from VDD through the load gate, the output and the input gate down to the tail needs about 3.9 V, because the hv thresholds are near 0.7 V and the NMOS diodes carry body effect.
       With diodes alone the input gates fall to about 0.7 V and M5 leaves saturation, and where a point does exist fL lands near 3.5 MHz.
     - Both gates hang from the output through PMOS diodes in their own n-wells (MF3/MF4 to the input gates, MF5/MF6 to the load gates).
       The discharge devices are nanoamp NMOS sinks mirrored from IBIAS, and germid solves the DC point at each condition with headroom constraints on M1, M3 and M5.
     - A germid test of the operating point at 3.0 V, ss, −40 °C and at 3.6 V, ff, 125 °C, the op bench at all 45 conditions, and ``make predict``.
     - partly covered.
       ``tests/size.test`` solves the DC point at 3.0 V, ss, −40 °C and at 3.6 V, ff, 125 °C with every headroom constraint held, and refuses a tail current that leaves M5 without a saturated point.
       The op bench, ``make predict`` and the idd row of the cmut_amp signoff run are not built yet.
   * - O2. The load-gate loop and CC are missing from the equations
     - high
     - With gmf5 near 2 µS, gm3·Rout near 7.5 and CC of four units (0.6 pF), the load loop alone has its corner at 1.8 MHz.
       Both sections together put the lower corner at about 2.1 MHz where the first equations gave 0.8 MHz, and a small CC lets the feedback devices add about 27 µV of noise at the load gates.
     - The model includes the load-loop corner fload and takes fL from the product of both high-pass sections.
       CC is solved in closed form (about 3 pF), and the noise of both gate nodes enters the noise sum.
     - ``make predict`` on fL and noise at every condition, and the f_lower and noise rows.
     - partly covered.
       ``germid size`` holds fin, fload and the combined fL, CC is solved from the fL budget, and both gate-node noise paths are in the noise sum, with ``tests/size.test`` checking each against a hand calculation.
       ``make predict`` and the f_lower and noise rows of the signoff run are not built yet.
   * - O3. The device tables miss the points that sizing looks up
     - medium
     - The switch of bootstrap_sh works at VSB of 1.25 to 2.05 V with VDS near zero and MF3 reaches VSB of 1.75 V, while the grid ended at VSB 1.2 V and VDS 0.2 V.
       Ron read at VDS 0.2 V is about 15 % off, and a stack of series fingers has no single PSP operating point.
     - The sweep takes VSB up to 2.4 V and VDS from 0.05 V, with coarser VGS steps above 1.2 V.
       A lookup off the grid stops with an error that names the device, the condition and the value, and the composites with n_ser of 2, 4, 8 and 16 are characterised as black boxes.
     - A test that an off-grid lookup fails, and a test that compares one composite table point with a direct ngspice run of the same stack.
     - covered.
       ``tests/characterise.test`` fails each off-grid lookup with the device, condition and value, and holds an n_ser 4 stack to a direct run of it at VGS 0.45 and 0.8 V (id within 1 %, gm within 5 %).
   * - O4. gate_stress fails at 3.6 V for any CB
     - high
     - In hold the top plate of CB sits at 3.6 V while the switch gate is at VSS, so the PMOS between them and the pull-down cascode both see 3.6 V.
       The row counts every device on a boosted node, so it fails at all 15 conditions with VDD at 3.6 V, and the 0.19 V input step during a hold and MIM at +10 % add to it.
     - In hold the switch gate and the clocked nodes that drive devices on CB or the gate go down to one hv NMOS diode above VSS.
       The boost ratio is the largest that keeps the boosted Vgs plus the 0.19 V step at or under 3.2 V at 3.6 V, the fast corner and MIM at +10 %, and the row still counts every device on a boosted node.
     - The gate_stress row at 45 conditions, a germid test that refuses a sizing just past 3.3 V, and the crossing run with cap wcs at 3.6 V.
     - not yet covered.
       The size step (``germid size bootstrap_sh``) will cover the refusal, and the gate_stress row of the bootstrap_sh signoff run will cover the rest.
   * - L2. A ladder set by leakage leaves f_lower unmeasurable and start-up slow
     - high
     - With diodes alone the ladder runs on about 0.5 pA of leakage at 27 °C, so fL drops to hertz and to millihertz at −40 °C.
       A sweep from 1 kHz then finds no crossing and voids the whole AC run with gain and f_upper, the outputs_shorted fault crashes instead of failing, and start-up takes about 80 s at −40 °C.
     - The nanoamp sinks of O1 are the only variant.
       The gain bench has no crossing measure and floors the gain at 1e-12 V/V, and the band bench sweeps from 100 Hz.
     - The f_lower row at 45 conditions, the outputs_shorted fault failing the gain row with a finite figure, and the start-up bench at −40 °C.
     - not yet covered.
       The f_lower row of the cmut_amp signoff run, the outputs_shorted fault and the start-up bench will cover it.
   * - L5. Quartering the input pair costs only about 2 dB
     - medium
     - Cutting W1 from 180 µm to 45 µm at 75 µA with CIN of 6 pF only moves the gain from 23.8 dB to 22.0 dB, because the Miller load on CIN shrinks with the pair.
       Any clean margin above about 1.8 dB lets the input_pair fault pass.
     - For every sizing germid prints the gain with the fault applied at the worst condition.
       Where the fault would pass, it stands on the pending list as a miss with that analysis, and the design is not weakened to catch it.
     - The input_pair fault in signoff and the printed prediction beside it.
     - partly covered.
       ``germid size cmut_amp`` prints the quartered pair's gain at its worst condition, 21.44 dB at ff, 3.6 V, 125 °C for the sizing of 2026-12-24, so the fault would pass and stands in ``signoff/pending`` with that analysis.
       The fault itself is not built yet.
   * - B1. The output resistance of the hv devices keeps fH under 25 MHz
     - high
     - The kit's DIBL gives gds1 near 0.012·gm1 at L = 0.6 µm, so at 1 mS Rout is about 56 kΩ and A0 about 56.
       With about 150 fF on each output fH is 19 MHz at 27 °C and 15 MHz at 125 °C, and more current does not help because gds rises with gm.
     - A PMOS in triode (MR) between OUTP and OUTN, sized by germid, sets the differential output resistance so that A0 lands near 20 to 25.
       It carries no DC current, and its quadratic term cancels under a balanced swing.
     - The f_upper and gain_10mhz rows at 45 conditions, and ``make predict`` on gain.
     - partly covered.
       ``germid size`` sizes MR (a 2/8 µm PMOS in the sizing of 2026-12-24) and holds f_upper and gain_10mhz at all 45 conditions in its prediction.
       ``make predict`` and the signoff rows are not built yet.
   * - B2. The noise equation predicts 25 to 30 % low
     - medium
     - A γ of 2/3 leaves out the slope factor (about 1.2 for NMOS and 1.4 for PMOS), and the flicker knee of the input pair is near 1.9 MHz for W·L of 20 µm².
       At 27 °C the kit gives about 27 µV against 21 µV predicted, so ``make predict`` fails on a clean build and the noise_square fault has nothing to break.
     - The equation keeps its form with γ = sid/(4kT·gm) from the tables.
       The flicker term of M1 to M4, from the tables' flicker density and exponent, is integrated over the band and added.
     - ``make predict`` on noise at every condition, and a test that compares the thermal term with a worked calculation at one point.
     - partly covered.
       The tables carry sid, the flicker density and its exponent, and ``germid size`` takes γ from them. ``tests/size.test`` compares the thermal term and γ with a hand calculation at one point.
       ``make predict`` and the noise row of the signoff run are not built yet.
   * - B5. The CI time budget does not close
     - medium
     - An open grid of 6·10^6 sizing candidates at 45 conditions takes days in Tcl.
       The cmut_amp signoff with RC extraction, 270 runs, 40 mismatch samples and the reruns of the faults leaves about 4 core-seconds a run on 2 cores.
     - Sizing is capped at 10,000 candidates with CIN, CC and CB solved in closed form, and every transient has a fixed number of steps per period.
       The first full run of each block is timed on two cores before the budget is accepted.
     - The timed two-core run, recorded in the issue that first runs the full signoff of each block.
     - not yet covered.
       The timed two-core run (``taskset -c 0,1``) of the first full signoff of cmut_amp and of bootstrap_sh will cover it.
   * - R1. The HD3 headroom rule rejects the plan's own design point
     - high
     - At 3.0 V, ss, −40 °C a gain of about 18.6 at 10 MHz swings each output by ±186 mV for 20 mV peak differential, while the subthreshold depth of MF5 at 10 nA leaves only 0.09 to 0.13 V of upward room.
       Read literally, the rule leaves no candidate, or a window of about 2 dB of gain against a 3.8 dB drift of gm1 over temperature.
     - MF5 rectifies the up-swing, so the common-mode loop lowers the output by about n·UT·ln(I0(A)/(n·UT)) and the up-peak above that point is only about n·UT·ln(sqrt(2π·A/(n·UT))).
       germid uses this estimate with MF5/MF6 at W/L of at least 4 at 10 nA, and the hd3 bench at 3.0 V, ss, −40 °C must confirm it before the sizes are fixed.
     - The hd3 row at 45 conditions, and a germid test of the estimate against that bench at one point.
     - partly covered.
       ``germid size`` holds the rectified up-peak and the down-peak at every condition (room_up_v and room_down_v in its prediction).
       The hd3 bench at 3.0 V, ss, −40 °C that must confirm the estimate, and the hd3 row of the signoff run, are not built yet.
   * - R2. A bare diode rail is not held at 3.6 V
     - high
     - At 3.6 V, ff, 125 °C with CLK low for more than about 1 µs (power-up before the clock, a stopped clock, or the bench's t = 0), the rail sinks to about 0.1 to 0.15 V where the diode current equals the leakage.
       The PMOS between CB and the gate then sees about 3.45 V, and under a running clock the rail only reaches 0.45 to 0.63 V by the end of a hold.
     - VL is an hv NMOS diode fed by a standing current of a few µA from a PMOS source.
       It stays at 0.45 V or more at ff and 125 °C, at DC as well as in hold.
     - The stress bench, which starts from the DC point with CLK low and keeps it low for 1 µs before clocking, at 45 conditions.
     - not yet covered.
       The gate_stress row of the bootstrap_sh signoff run will cover it.
   * - R3. The rail turns on the NMOS between the lower plate of CB and the input
     - medium
     - In every hold the lower plate of CB sits at VSS while the gate of that NMOS is at the rail, so it conducts about 20 µA at tt and up to about 1 mA in the first nanosecond.
       That takes of the order of 1 pC from the input each sample, which the rows only miss because the bench drives the inputs from ideal sources.
     - The lower plate of CB also goes to VL in hold, so the NMOS sits at a VGS near zero.
       CB then charges to VDD − VL, and the boost ratio is solved for that, which gives about 2.0 V of boost at 3.0 V, ss, −40 °C.
     - The sfdr bench with a source resistance on the inputs, and the stress row.
     - not yet covered.
       The sfdr and gate_stress rows of the bootstrap_sh signoff run will cover it.

Second review
-------------

Three cases were filed against the plan after the findings above, and a further review of the changed plan added D1 to D5.

.. list-table::
   :header-rows: 1
   :widths: 20 65 15

   * - Case
     - What it says
     - Status
   * - 1. cmut_amp cannot drive the sample-and-hold
     - An output resistance of about 22 kΩ into 1 pF of CH puts a pole near 6 MHz, so only 38 % of a step settles in the 12.5 ns track phase.
       The output common mode also sits only Vdsat3 plus 0.1 to 0.2 V below VDD, while bootstrap_sh expects its inputs at VDD/2.
     - holds for the amplifier alone, answered by bootstrap_sh's input followers.
       They take the amplifier's outputs at its own level, each with at most the cin row's 70 fF. ``tests/channel.test`` still loads CH directly and stays a listed miss.
   * - 2. A sample-and-hold that never turns on still passes
     - At 3.0 V, ss, −40 °C a switch that never turns on passes gate_stress, because the stress is lower without boost, and passes sfdr, which runs only at tt, 3.3 V, 27 °C.
       The case proposes that the stress bench compares each held sample with the input at the falling CLK edge and prints no gate_stress_v when any sample is more than 50 mV off.
     - not built yet.
       bootstrap_sh and its stress bench do not exist. The rule is in ``doc/bootstrap_sh.md`` and in the reason of the pending gate_stress row.
   * - 3. The CMUT bias reaches the MIM dielectric of CIN
     - A CMUT bias of tens of volts on INP/INN falls across the thin MIM dielectric of CIN, and the pin table gives no voltage limit for these pins.
       The case proposes a maximum DC voltage at INP/INN taken from the MIM rating in the SG13G2 Process Specification, section 2.12, with an external high-voltage capacitor for any bias above it.
     - holds, fixed in the pin table.
       The specification gives a breakdown of 15 V at the least and no operating rating, and the model has no breakdown, so no simulation can show it. ``doc/cmut_amp.md`` keeps INP/INN between VSS and VDD and sends a CMUT bias through an external capacitor, and the datasheet row in ``signoff/pending`` carries the limit.
   * - D1. A wrong DC point passes every bench but the op bench
     - At ss, 3.0 V, −40 °C without a nodeset ngspice's transient op returned the outputs at 1.43 V with MF5 at a source-gate drop of −0.57 V, and the gain deck read 30.96 dB there against 26.47 dB at the true point.
       A guard in the op bench alone leaves the other decks open.
     - covered on the schematic.
       Every cmut_amp deck includes ``netlists/cmut_amp.nodeset``, which ``germid netlist`` writes from the predicted point, and prints the drops of MF3 to MF6 after its op; ``benches/cmut_amp_post.tcl`` prints no figure unless each is at least 80 mV (``tests/bench.test``, 79 and 81 mV cases).
       The diode_vsg own row and the settle row run in ``signoff run signoff/cmut_amp.toml``; the channel deck does not exist yet.
   * - D2. The held-sample rule fails a working S&H
     - At tt, 3.3 V, 27 °C the follower's gain of 0.81 alone leaves up to 102 mV between a held sample and INP/INN, so the stress bench would print no figure for a working block.
     - open.
       The stress bench of bootstrap_sh, which is not written yet, compares the held sample with the labelled follower outputs at the falling CLK edge, within 50 mV, with the switch_stuck fault.
   * - D3. The first boosted edge after a pause overstresses the switch
     - At ff, 3.6 V, 125 °C, with CLK low at the DC point, CH rests at 0.71 V and the follower at 1.90 V, so a 2.71 V boost puts |Vgd| near 3.9 V on the first track edge.
     - open.
       bootstrap_sh is not designed yet; its gate_stress row at 45 conditions, from the DC point, will cover it.
   * - D4. The follower's sink is sized without slewing
     - A full-scale fall of 0.17 V per side in one hold discharges 1.1 pF at the sink current alone; 25 µA gave −32.5 dBc at tt and 50 µA −58.4 dBc at ss, 3.0 V, 125 °C.
     - open.
       The follower of bootstrap_sh is not sized yet; the channel's hd3 row at 20 conditions and an sfdr run at ss, 3.0 V, 125 °C in the crossings will cover it.
   * - D5. CI runs past 60 minutes on two cores
     - One channel run took 42 to 67 s and a 2.5 ms start-up run 5 min 22 s, so the plan's 57 minutes became at least 65.
     - open, measured for cmut_amp.
       On two cores (``taskset -c 0,1``, 2026-12-24) ``signoff run signoff/cmut_amp.toml`` took 18 min 35 s on the schematic, with the start-up bench at 250 µs under ngspice's step control (135 s for its 20 conditions) and the hd3 bench at 12 periods under KLU. The whole ``.ci/run`` of the same day, with the prediction check and the two cmut_amp faults, took 37 min 47 s on two cores. bootstrap_sh and the channel are not built, so the whole budget is not measured yet.
       With the short form in CI (six conditions, C extraction) the whole ``.ci/run`` of a clean clone took 33 min 48 s on two cores on 2026-12-25, of which ``signoff run signoff/cmut_amp.toml`` took 9.3 minutes. On the RC extraction the same run of commit d6742ab took 20 min 54 s, with 4.3 minutes for cmut_amp (``doc/ci.md``).


Third round
-----------

The third review (E) read the plan after the split into a short form in CI and a full grid outside it, the order of remedies for the RC netlist and the floorplan fix of f_upper.

.. list-table::
   :header-rows: 1
   :widths: 18 30 30 22

   * - Finding
     - Failing case
     - Covered by
     - Status
   * - E1. The short form still does not close CI (high)
     - On the RC netlist the amplifier's short form costs about 2,000 to 2,300 core-seconds (40 offset ops at 9.5 to 17 s each, input_pair's reruns, three extractions), and channel_unbuffered had no row, so CI reaches at least 62 minutes.
     - The two-core time of each part of ``.ci/run`` in ``doc/ci.md``, renewed by every issue that adds a bench, and benches that give every NET__ piece the nodeset of its net.
     - partly covered.
       On the RC extraction the short form of cmut_amp took 4.3 minutes on two cores in the clean-clone ``.ci/run`` of commit d6742ab, spec 195 s and faults 62 s (``doc/ci.md``).
       Nodesets on the NET__ pieces were tried and made the op slower (51.5 against 18.0 s, still by gmin stepping); the nodeset of the stacks' inner nodes took it to 20 iterations instead (``doc/cmut_amp.md``, Extraction).
       bootstrap_sh and the channel are not built, so their share is not measured.
   * - E2. gate_stress is never run where the boost is greatest (high)
     - MIM at +10 % adds about 21 mV of boost and the amplifier's highest output level about 81 mV to the first-edge step, so a block reading 3.25 V in CI would reach about 3.35 V in use.
     - The gate_stress row in both limits files of bootstrap_sh, with 3.6 V and cap_wcs at ff and ss, and the crossings study.
     - not yet covered.
       The locked limits hold those corners; bootstrap_sh and its stress bench are not built yet.
   * - E3. Our own RC netlist would be compared where it cannot differ (high)
     - A piece behind 2.3·10^13 Ω with 1 fF has its corner at 6.9 Hz, so it moves no small-signal figure and still decides the transient.
     - The comparison with signoff's RC netlist of the op at every labelled net, the small-signal rows at their worst conditions and a transient window from t = 0.
     - not yet covered.
       cmut_amp signs off on signoff's own RC netlist, which ngspice integrates with Sparse, so no RC netlist of our own was built and there is nothing to compare yet (``doc/cmut_amp.md``, Extraction).
   * - E4. HD3's worst condition lay outside the short form (medium)
     - The full grid found HD3 worst at sf, 3.0 V, −40 °C (−47.43 dBc), a condition that the first short form left out.
     - The hd3 rows of cmut_amp and the channel in CI, and the release rule in the README.
     - partly covered.
       ``signoff/cmut_amp.toml`` runs the hd3 row at sf_cold (sf, 3.0 V, −40 °C) in every ``.ci/run``, and the README allows a release only from a commit on which every block's full grid passes with ``--release``.
       The channel is not built yet.
   * - E5. A load-dominated noise case needs a pair that germid never chooses (medium)
     - With 63 % of the noise power thermal, a case at three quarters load share moves only about 27 % under the noise_square patch, so a bias of 3 % hides the fault.
     - The noise_square fault on a case chosen by germid's predicted move under the patch, at least 35 % at one condition, with its gm/ID recorded, and the committed sizing's thermal term against a hand calculation.
     - partly covered.
       ``tests/size.test`` holds the committed sizing's thermal term and γ to a hand calculation.
       The case chosen by its predicted move is not built yet, and noise_square stays a listed miss.
