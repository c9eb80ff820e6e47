# Sweeps for the datasheet

The sign-off's benches take the tuning curve at a few tuning voltages, and the gate oxide on a grid of three tuning voltages with ten mismatch samples. For the datasheet and the PLL we ran three longer sweeps on the drawn blocks: the tuning curve at 0.05 V steps with the real-number model at the same points, the pair and varactor oxide under 100 mismatch samples where it is highest, and the oxide with vtune driven past its range to either rail. Pair, tail, tank, buffer and amp_loop are simulated from their extractions with merged fingers, gate_bias from its schematic, the transformer from its lumped model, with the intrinsic input resistance of the pair and varactors on. Every run presets the amplitude loop's integrator at its regulated value, so the amplitude is the one the loop holds.

Each sweep is a make target (`make tune-sweep`, `make oxide-mismatch`, `make vtune-max`, all three with `make sweeps`) on sweeps/tuning.toml at -j 2. Each writes its runs, a results file and a CSV of every point under build/sweeps/. `make plots` draws the figures below from them.

## Tuning curve

We ran the tune_point bench in every band at 25 tuning voltages from 0.2 to 1.4 V, at the three corners of the sign-off, each at its own supply. It presets the loop, kicks the tank and runs 40 ns at a 4 ps step, and measures the frequency as the tune bench does. Kvco is the slope between neighbouring points. The peak is the vertex of the parabola through the highest point and its neighbours.

| Corner | Band | Frequency (GHz) | Peak (V, GHz) | Rising on the grid | Kvco 0.20 to 0.25 V | Kvco 0.50 to 0.55 V | Kvco 1.35 to 1.40 V |
|---|---|---|---|---|---|---|---|
| typical | 0 | 2.4558 to 2.7291 | 0.260, 2.7292 | 0.20 to 0.25 V | +25 | -228 | -104 |
| typical | 1 | 2.3707 to 2.6164 | 0.260, 2.6164 | 0.20 to 0.25 V | +22 | -203 | -96 |
| typical | 2 | 2.2917 to 2.5131 | 0.259, 2.5131 | 0.20 to 0.25 V | +19 | -181 | -89 |
| typical | 3 | 2.2237 to 2.4253 | 0.259, 2.4253 | 0.20 to 0.25 V | +17 | -163 | -82 |
| slow | 0 | 2.4347 to 2.7010 | 0.348, 2.7010 | 0.20 to 0.35 V | +81 | -160 | -141 |
| slow | 1 | 2.3382 to 2.5734 | 0.347, 2.5734 | 0.20 to 0.35 V | +70 | -140 | -128 |
| slow | 2 | 2.2502 to 2.4587 | 0.347, 2.4587 | 0.20 to 0.35 V | +60 | -123 | -118 |
| slow | 3 | 2.1750 to 2.3623 | 0.346, 2.3623 | 0.20 to 0.35 V | +53 | -109 | -109 |
| fast | 0 | 2.4689 to 2.7356 | 0.200, 2.7356, none rising | none | -112 | -301 | -62 |
| fast | 1 | 2.3952 to 2.6390 | 0.200, 2.6390, none rising | none | -101 | -273 | -57 |
| fast | 2 | 2.3257 to 2.5488 | 0.200, 2.5488, none rising | none | -92 | -248 | -53 |
| fast | 3 | 2.2654 to 2.4713 | 0.200, 2.4713, none rising | none | -84 | -228 | -49 |

Kvco is in MHz/V. The transistor runs and the table are from `make tune-sweep` at commit b667e1c. The runs took 55 min 2 s of wall time and 97 min of CPU, beside CI.

![Frequency against vtune](plot_tuning.png)

### Kvco changes sign at the bottom of the range

The frequency does not fall with vtune everywhere. At the typical and slow corners every band rises from 0.2 V to a peak at 0.26 V (typical) and 0.35 V (slow), with Kvco of +17 to +81 MHz/V at the bottom. At the fast corner the curve falls from 0.2 V up. Below the peak the loop's feedback changes sign. A loop that pulls vtune below the peak while it acquires drives it on towards the low rail and stays there.

The datasheet gives this as a hazard for the PLL, and holds the lock range at 0.5 to 1.4 V, with vtune preset near 0.8 V before the loop closes. Over the lock range the bands still cover the specification's 2.35 to 2.65 GHz with overlap to spare:

| Corner | Lowest (GHz) | Highest (GHz) | Least overlap (MHz) | Flattest Kvco (MHz/V) | Steepest Kvco (MHz/V) |
|---|---|---|---|---|---|
| typical | 2.2237 | 2.7052 | 116.4 | -82 (band 3, 1.35 to 1.40 V) | -360 (band 0, 0.85 to 0.90 V) |
| slow | 2.1750 | 2.6912 | 105.4 | -109 (band 3, 1.35 to 1.40 V) | -365 (band 0, 0.90 to 0.95 V) |
| fast | 2.2654 | 2.6755 | 100.4 | -49 (band 3, 1.35 to 1.40 V) | -331 (band 0, 0.65 to 0.70 V) |

Over the lock range Kvco lies between -49 and -365 MHz/V.

### Model against the transistors

The same points ran through model/kowhai_vco.sv with each corner's fitted parameter file (`make model-params` at commit b446a9f), in Icarus with model/model_points.sv as the model bench runs it, and the model's frequency is timed from its edges. The deviation is the model's frequency less the transistors', over the whole sweep.

| Corner | Band | Model's peak (V, GHz) | Model's Kvco 0.50 to 0.55 V | Model's Kvco 1.35 to 1.40 V | Worst deviation |
|---|---|---|---|---|---|
| typical | 0 | 0.263, 2.7303 | -244 | -61 | -0.20% at 0.65 V |
| typical | 1 | 0.263, 2.6175 | -217 | -66 | -0.19% at 0.65 V |
| typical | 2 | 0.263, 2.5140 | -194 | -70 | -0.18% at 0.65 V |
| typical | 3 | 0.263, 2.4262 | -175 | -71 | -0.16% at 0.65 V |
| slow | 0 | 0.321, 2.7018 | -182 | -182 | +0.29% at 1.20 V |
| slow | 1 | 0.321, 2.5740 | -158 | -175 | +0.24% at 1.20 V |
| slow | 2 | 0.320, 2.4592 | -138 | -167 | +0.21% at 1.15 V |
| slow | 3 | 0.320, 2.3627 | -123 | -158 | +0.18% at 1.15 V |
| fast | 0 | 0.200, 2.7356, none rising | -305 | +77 | -0.45% at 1.20 V |
| fast | 1 | 0.200, 2.6390, none rising | -279 | +67 | -0.46% at 1.20 V |
| fast | 2 | 0.200, 2.5488, none rising | -255 | +58 | -0.46% at 1.20 V |
| fast | 3 | 0.200, 2.4713, none rising | -235 | +51 | -0.45% at 1.20 V |

The model stays within 0.46% of the transistors everywhere, against the specification's 1%. At typical and slow it places the peak within 30 mV of the transistors'. At the fast corner its slope between 1.35 and 1.40 V is positive, +51 to +77 MHz/V, where the transistors fall at -49 to -62 MHz/V, because the cubic through 0.2, 0.35, 0.8 and 1.4 V bends up at the end where the transistors flatten. A PLL simulated with the model at the fast corner near the top of the range sees the wrong sign of gain. This stands open in signoff/pending.

## Gate oxide under mismatch

The pair and varactor oxide peaks highest at fast process, high supply, band 3 and vtune 1.4 V, where the sign-off holds it with ten samples. We ran 100 fixed-seed samples of the swing bench there, at the fast corner's 100 C and at 0 C, the project's worst crossing. The swing bench's vox_peak_v is the larger of the pair's and the varactors' peaks, and the sweep splits it in two.

| Temperature | Devices | Nominal (V) | Worst (V) | Mean (V) | Sigma (mV) | Mean + 3 sigma (V) | Over 1.98 V |
|---|---|---|---|---|---|---|---|
| 100 C | Pair and varactors | 1.851 | 1.878 (sample 46) | 1.851 | 12.0 | 1.887 | 0 of 100 |
| 100 C | Pair | 1.044 | 1.090 (sample 46) | 1.044 | 20.1 | 1.104 | 0 of 100 |
| 100 C | Varactors | 1.851 | 1.878 (sample 46) | 1.851 | 12.0 | 1.887 | 0 of 100 |
| 0 C | Pair and varactors | 1.864 | 1.891 (sample 46) | 1.864 | 11.4 | 1.899 | 0 of 100 |
| 0 C | Pair | 1.121 | 1.130 (sample 46) | 1.121 | 3.6 | 1.132 | 0 of 100 |
| 0 C | Varactors | 1.864 | 1.891 (sample 46) | 1.864 | 11.4 | 1.899 | 0 of 100 |

From `make oxide-mismatch` at commit 0604323. It took 36 min of wall time and 59 min of CPU. No sample exceeds 1.98 V, and the worst leaves 89 mV. The runs preset the loop where the detector's error is zero, so they leave out the error amplifier's offset. At fast process and 0 C its systematic part holds the amplitude up to 18 mV higher in closed loop, and its random part has a sigma of about 5 mV of amplitude, which together take up to about 33 mV of that margin at 3 sigma.

## Highest safe tuning voltage

A charge pump can drive vtune to either rail while the loop acquires. We ran the swing bench at fast process, 1.98 V and 0 C, in bands 0 and 3, with vtune from 1.4 V up to 1.98 V in 0.05 V steps and at 0 V. Every gate-oxide figure of the swing bench is counted: the pair's, the varactors', the bank switches' and the buffer's.

| vtune (V) | Largest oxide, band 0 (V) | Largest oxide, band 3 (V) | Device |
|---|---|---|---|
| 0.00 | 1.370 | 1.823 | bank switches |
| 1.40 | 1.860 | 1.864 | varactors |
| 1.45 | 1.912 | 1.916 | varactors |
| 1.50 | 1.963 | 1.967 | varactors |
| 1.55 | **2.013** | **2.017** | varactors |
| 1.60 | **2.064** | **2.067** | varactors |
| 1.80 | **2.264** | **2.267** | varactors |
| 1.98 | **2.444** | **2.446** | varactors |

From `make vtune-max` at commit 3ddb34f. It took 5 min 18 s of wall time and 10 min of CPU. Every point of the sweep is in its results; the table keeps a few.

The varactor oxide is vtune plus the swing of the drain below ground, so it rises by 1 V for each volt of vtune. The loop holds the amplitude near 0.46 V a side at every vtune, so the highest vtune that keeps every gate oxide at or under 1.98 V is 1.50 V, where band 3 crosses the limit near 1.513 V and band 0 near 1.517 V. With the worst mismatch sample and the loop's offset (above) added, 1.45 V keeps the oxide under the limit, and the datasheet rates vtune at 1.45 V absolute maximum. A charge pump that reaches the 1.98 V rail puts 2.44 V on the varactors, so the PLL must clamp vtune. At the low rail, vtune 0 V, the largest oxide is the bank switches' 1.823 V in band 3, and the varactors see 0.47 V.

## Buffer output and the drawn core

The buffer_wave bench runs the VCO at typical, band 1, vtune 0.8 V for 60 ns after the loop's preset and a kick, and keeps the last 30 ns. The plot shows the last four settled cycles of out_p and out_n, each into its 50 fF divider input. The run gives 2.514 GHz, 944 mVpp on out_p and 936 mVpp on out_n about a 1.1 V common mode, and 1673 mVpp differential.

![Buffer output](plot_buffer.png)

The drawn pair and tank are placed side by side, 10 um apart, from build/layout. Only these two blocks are shown, since the core is not drawn as one cell.

![Pair and tank](plot_core.png)

The three plots are drawn by `make plots` at commit b667e1c. The tuning curves are those of the tune sweep above.

## Not run

- The tuning curve under mismatch, below 0.2 V, and at the crossings but one: at slow process, 1.62 V and 100 C the tune_point bench ran at vtune 0.2, 0.35, 0.5 and 0.55 V alone (datasheet, Tuning). At 0 V only the oxide was run.
- The oxide under mismatch above vtune 1.4 V, and the highest safe vtune at the other crossings.
- Any PLL-level run of the latch below the peak.
