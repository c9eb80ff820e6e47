# Sweeps for the datasheet

The sign-off's benches take the tuning curve at a few tuning voltages, and the gate oxide on a grid of three tuning voltages with ten mismatch samples. For the datasheet and the PLL we ran three longer sweeps on the drawn blocks: the tuning curve at 0.05 V steps with the real-number model at the same points, the pair and varactor oxide under 100 mismatch samples where it is highest, and the oxide with vtune driven past its range to either rail. Pair, tail, tank and buffer are simulated from their extractions with merged fingers, gate_bias from its schematic, the transformer from its lumped model.

Each sweep is a make target (`make tune-sweep`, `make oxide-mismatch`, `make vtune-max`, all three with `make sweeps`) on sweeps/tuning.toml at -j 2. Each writes its runs, a results file and a CSV of every point under build/sweeps/. `make plots` draws the figures below from them.

## Tuning curve

We ran the tune_point bench in every band at 25 tuning voltages from 0.2 to 1.4 V, at the three corners of the sign-off, each at its own supply. It has the tune bench's 0.2 pC kick, 40 ns record at a 2 ps step and frequency measure. Band 0 at typical gives 2.7223 GHz at 0.2 V and 2.4830 GHz at 1.4 V, as the tune bench did in the sign-off run at 4058619 (2.722 and 2.483 GHz). Kvco is the slope between neighbouring points. The peak is the vertex of the parabola through the highest point and its neighbours.

| Corner | Band | Frequency (GHz) | Peak (V, GHz) | Rising on the grid | Kvco 0.20 to 0.25 V | Kvco 0.50 to 0.55 V | Kvco 1.35 to 1.40 V |
|---|---|---|---|---|---|---|---|
| typical | 0 | 2.4830 to 2.7350 | 0.359, 2.7350 | 0.20 to 0.35 V | +135 | -148 | -167 |
| typical | 1 | 2.3973 to 2.6184 | 0.358, 2.6184 | 0.20 to 0.35 V | +117 | -129 | -155 |
| typical | 2 | 2.3135 to 2.5142 | 0.359, 2.5142 | 0.20 to 0.35 V | +105 | -116 | -136 |
| typical | 3 | 2.2453 to 2.4249 | 0.359, 2.4249 | 0.20 to 0.35 V | +93 | -103 | -129 |
| slow | 0 | 2.4513 to 2.6927 | 0.421, 2.6930 | 0.20 to 0.40 V | +196 | -98 | -201 |
| slow | 1 | 2.3538 to 2.5640 | 0.421, 2.5642 | 0.20 to 0.40 V | +169 | -84 | -180 |
| slow | 2 | 2.2605 to 2.4497 | 0.424, 2.4499 | 0.20 to 0.40 V | +150 | -72 | -155 |
| slow | 3 | 2.1853 to 2.3536 | 0.424, 2.3538 | 0.20 to 0.40 V | +132 | -64 | -142 |
| fast | 0 | 2.5071 to 2.7641 | 0.216, 2.7642 | none | -8 | -225 | -105 |
| fast | 1 | 2.4322 to 2.6608 | 0.216, 2.6609 | none | -7 | -196 | -101 |
| fast | 2 | 2.3586 to 2.5679 | 0.216, 2.5680 | none | -6 | -180 | -90 |
| fast | 3 | 2.2974 to 2.4865 | 0.217, 2.4866 | none | -5 | -160 | -87 |

Kvco is in MHz/V. The transistor runs are from `make tune-sweep` at commit 7b866a5, with the sweep's own bench, configuration and scripts not yet committed; the cells and fixture it simulates are the same at 35cf8bb. The table and the model points were written by the target's last step, `tclsh scripts/sweep_tune.tcl ...`, rerun at 35cf8bb on the same runs. The runs took 16 min 14 s of wall time and 30 min 45 s of CPU.

![Frequency against vtune](plot_tuning.png)

### Kvco changes sign at the bottom of the range

The frequency does not fall with vtune everywhere. At the typical and slow corners every band rises from 0.2 V to a peak at 0.36 V (typical) and 0.42 V (slow), with Kvco of +93 to +196 MHz/V at the bottom. At the fast corner the peak is at 0.22 V, inside the range, and Kvco between 0.20 and 0.25 V is only -5 to -8 MHz/V. Below the peak the loop's feedback changes sign. A loop that pulls vtune below the peak while it acquires drives it on towards the low rail and stays there, and at the slow corner the slope is still only -1 to -4 MHz/V between 0.40 and 0.45 V.

The datasheet gives this as a hazard for the PLL. Kvco is positive below 0.36 V at typical, 0.42 V at slow and 0.22 V at fast, and every segment at every corner falls only from 0.40 V up. The lock range is 0.5 to 1.4 V, with vtune preset near 0.8 V before the loop closes. Over the lock range the bands still cover the specification's 2.35 to 2.65 GHz with overlap to spare:

| Corner | Lowest (GHz) | Highest (GHz) | Least overlap (MHz) | Flattest Kvco (MHz/V) | Steepest Kvco (MHz/V) |
|---|---|---|---|---|---|
| typical | 2.2453 | 2.7256 | 105.0 | -103 (band 3, 0.50 to 0.55 V) | -340 (band 0, 0.95 to 1.00 V) |
| slow | 2.1853 | 2.6899 | 91.3 | -64 (band 3, 0.50 to 0.55 V) | -342 (band 0, 1.05 to 1.10 V) |
| fast | 2.2974 | 2.7319 | 105.1 | -87 (band 3, 1.35 to 1.40 V) | -319 (band 0, 0.85 to 0.90 V) |

Over the lock range Kvco lies between -64 and -342 MHz/V. Within one corner the steepest segment is 3.3 (typical), 5.3 (slow) and 3.7 (fast) times the flattest, so the loop must be stable over that spread of gain.

### Model against the transistors

The same points ran through model/kowhai_vco.sv with each corner's fitted parameter file, in Icarus with model/model_points.sv as the model bench runs it, and the model's frequency is timed from its edges. The model and its parameter files are those committed at 35cf8bb. The deviation is the model's frequency less the transistors', over the whole sweep.

| Corner | Band | Model's peak (V, GHz) | Model's Kvco 0.50 to 0.55 V | Model's Kvco 1.35 to 1.40 V | Worst deviation |
|---|---|---|---|---|---|
| typical | 0 | 0.353, 2.7350 | -151 | -207 | +0.20% at 1.20 V |
| typical | 1 | 0.353, 2.6184 | -131 | -187 | +0.15% at 1.20 V |
| typical | 2 | 0.353, 2.5142 | -119 | -170 | +0.17% at 1.20 V |
| typical | 3 | 0.352, 2.4249 | -106 | -156 | +0.13% at 1.20 V |
| slow | 0 | 0.411, 2.6923 | -102 | -257 | +0.24% at 1.20 V |
| slow | 1 | 0.411, 2.5635 | -88 | -227 | +0.21% at 1.20 V |
| slow | 2 | 0.412, 2.4493 | -78 | -210 | +0.27% at 1.20 V |
| slow | 3 | 0.411, 2.3532 | -69 | -189 | +0.22% at 1.20 V |
| fast | 0 | 0.219, 2.7643 | -227 | -94 | +0.08% at 1.05 V |
| fast | 1 | 0.219, 2.6609 | -198 | -96 | +0.07% at 1.10 V |
| fast | 2 | 0.220, 2.5680 | -182 | -86 | +0.07% at 1.10 V |
| fast | 3 | 0.220, 2.4867 | -162 | -85 | +0.06% at 1.10 V |

The model stays within 0.27% of the transistors everywhere, against the specification's 1%, and places the peak within 13 mV of theirs. Its slope between 1.35 and 1.40 V is 21 to 35% too steep at typical and slow (-257 against -201 MHz/V in band 0 at slow) and about 10% too shallow at fast. A PLL simulation with the model will show the wrong loop gain there.

## Gate oxide under mismatch

The pair and varactor oxide peaks highest at fast process, high supply, band 3 and vtune 1.4 V, where the sign-off holds it with ten samples. We ran 100 fixed-seed samples of the swing bench there, at the fast corner's 100 C and at 0 C, the project's worst crossing. The swing bench's vox_peak_v is the larger of the pair's and the varactors' peaks, and the sweep splits it in two.

| Temperature | Devices | Nominal (V) | Worst (V) | Mean (V) | Sigma (mV) | Mean + 3 sigma (V) | Over 1.98 V |
|---|---|---|---|---|---|---|---|
| 100 C | Pair and varactors | 1.916 | 1.945 (sample 24) | 1.916 | 11.4 | 1.950 | 0 of 100 |
| 100 C | Pair | 1.149 | 1.196 (sample 87) | 1.147 | 19.0 | 1.204 | 0 of 100 |
| 100 C | Varactors | 1.916 | 1.945 (sample 24) | 1.916 | 11.4 | 1.950 | 0 of 100 |
| 0 C | Pair and varactors | 1.955 | 1.988 (sample 24) | 1.954 | 13.0 | 1.993 | **5 of 100** |
| 0 C | Pair | 1.229 | 1.284 (sample 87) | 1.227 | 22.5 | 1.294 | 0 of 100 |
| 0 C | Varactors | 1.955 | 1.988 (sample 24) | 1.954 | 13.0 | 1.993 | **5 of 100** |

From `make oxide-mismatch` at commit d3b9577, with the sweep's own files not yet committed. It took 26 min 47 s of wall time and 52 min 53 s of CPU. The summary was rerun at 35cf8bb on the same runs, after its reading of the run times was mended.

At fast process, 1.98 V and 0 C, five of the 100 samples put more than 1.98 V on the varactor oxide, the worst 1.988 V. The sign-off's row on ten samples (oxide_fast_cold_mismatch) does not see it, and our samples 1 to 10 give its 1.968 V again. The nominal run has 25 mV of margin and the sigma is 13 mV. The pair's oxide is 0.7 V under the limit. This is a miss of the specification's oxide limit on the varactors at the top of the tuning range, and it stands open.

## Highest safe tuning voltage

A charge pump can drive vtune to either rail while the loop acquires. We ran the swing bench at fast process, 1.98 V and 0 C, in bands 0 and 3, with vtune from 1.4 V up to 1.98 V in 0.05 V steps and at 0 V. Every gate-oxide figure of the swing bench is counted: the pair's, the varactors', the bank switches' and the buffer's.

| vtune (V) | Largest oxide, band 0 (V) | Largest oxide, band 3 (V) | Device |
|---|---|---|---|
| 0.00 | 1.435 | 1.834 | bank switches |
| 1.40 | 1.914 | 1.955 | varactors |
| 1.45 | 1.963 | **2.005** | varactors |
| 1.50 | **2.012** | **2.055** | varactors |
| 1.60 | **2.111** | **2.154** | varactors |
| 1.80 | **2.309** | **2.353** | varactors |
| 1.98 | **2.487** | **2.532** | varactors |

From `make vtune-max` at commit 35cf8bb, with the sweep's own files not yet committed. It took 3 min 59 s of wall time and 7 min 41 s of CPU. Every point of the sweep is in its results; the table keeps a few.

The varactor oxide is vtune plus the swing of the drain below ground, so it rises by 1 V for each volt of vtune. The highest vtune that keeps every gate oxide at or under 1.98 V is 1.40 V, set by band 3, which crosses the limit near 1.425 V (band 0 near 1.467 V). This is the datasheet's absolute maximum for vtune, and it carries no margin for mismatch, as above. A charge pump that reaches the 1.98 V rail puts 2.53 V on the varactors, so the loop must clamp vtune at 1.4 V. At the low rail, vtune 0 V, the largest oxide is the bank switches' 1.834 V in band 3, and the varactors see 0.70 V.

## Buffer output and the drawn core

The buffer_wave bench runs the VCO at typical, band 1, vtune 0.8 V for 60 ns after the tune bench's kick and keeps the last 30 ns. The plot shows the last four settled cycles of out_p and out_n, each into its 50 fF divider input. The run gives 2.551 GHz, 1096 mVpp on out_p and 1091 mVpp on out_n about a 1.0 V common mode, and 1923 mVpp differential.

![Buffer output](plot_buffer.png)

The drawn pair and tank are placed side by side, 10 um apart, from build/layout. Only these two blocks are shown, since the core is not drawn as one cell.

![Pair and tank](plot_core.png)

The three plots are drawn by `make plots` at commit 35cf8bb with the sweep's files not yet committed, which took 24 s of wall time. The tuning curves are those of the tune sweep above.

## Not run

- The tuning curve under mismatch and at the crossings, and below 0.2 V. At 0 V only the oxide was run.
- The oxide under mismatch above vtune 1.4 V, and the highest safe vtune at the other crossings.
- Any PLL-level run of the latch below the peak.
