# bootstrap_sh

bootstrap_sh is not built yet. Its plan is the pseudo-differential bootstrapped sample-and-hold after Abo and Gray, with CB charged between VDD and the held rail VL while CLK is low and placed between the input and the switch gate while CLK is high.

## Benches

The stress bench starts from the DC point with CLK low, holds CLK low for 1 µs and then clocks a full-scale input. It prints gate_stress_v, the largest |Vgs|, |Vgd| or |Vds| of any device with a terminal on a boosted node, over both phases and the whole run.

The same bench holds the block to sampling. At each falling CLK edge it compares the held differential output with the differential input, and where any sample differs by more than 50 mV it prints no gate_stress_v, so that the run fails at that condition. A switch that never turns on lowers the stress, so without this comparison it would pass the row at 3.0 V, ss and −40 °C, where the boost is weakest.
