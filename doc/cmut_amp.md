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

The tightest headroom is that of the loads, 23 mV beyond Vdsat3 plus 100 mV at ff, 3.6 V, −40 °C. The HD3 figure is the input pair's third-order term alone. The output swing is held separately by the rectified headroom of MF5, which leaves 68 mV at ss, 3.3 V, −40 °C, and the hd3 bench that must confirm both is not written yet.

Quartering the input pair leaves 21.44 dB at ff, 3.6 V, 125 °C, over the gain row, because the Miller load on CIN falls with the width. The input_pair fault would therefore pass, and it stands in `signoff/pending` with that analysis.

## Driving the sample-and-hold

The amplifier cannot drive bootstrap_sh directly. `tests/channel.test` loads each output with 1.1 pF (CH and its wiring) at tt, 3.3 V, 27 °C and finds a time constant of 13.9 ns where 2.7 ns settles a step to 1 % in the 12.5 ns track phase, at a common mode of 2.75 V where bootstrap_sh takes 1.25 to 2.05 V. A level-shifting buffer between the blocks, with its own supply budget, is not designed yet, and the case stands in `signoff/pending` as a failing test.
