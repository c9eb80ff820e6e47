# kowhai-tank datasheet

kowhai-tank is a 2.5 GHz differential LC VCO, delivered as hard IP on SKY130 (sky130A), for the clock PLL of a 5 Gb/s serial-link transceiver. Four overlapping bands cover 2.35 to 2.65 GHz over vtune 0.2 to 1.4 V at the three corners of the sign-off and at every crossing run (doc/crossings.md), tuned by a single vtune input. The core is an all-PMOS common-source pair with transformer feedback, so the tank idles at 0 V and swings about 0.47 V either side of ground. A PMOS tail with an RC-filtered mirror sets the current, pfet_01v8 varactors and a 2-bit MIM bank tune the tank, and an AC-coupled common-source buffer drives the divider. An amplitude loop steers the tail's mirror current to hold the swing at 0.45 to 0.50 V a side at the three corners of the sign-off, at slow process, 1.62 V, 100 C and at fast process, 1.98 V, 0 C. The other crossings that were run are under Power-up and band changes.

```
            vdd
             |
  iref --> amp_loop (reference copies, trough detector, error amplifier, 7.2 pF integrator)
             | im (0.6 to 2.5 iref)                ^ d_p, d_n
  tail (PMOS mirror, 200 kOhm / 29 pF filter, band-selected fingers) --> ibuf
             | s
        +----+----+
        |  pair   |            gate_bias (res_high_po divider, 0.16 vdd) --> ct
   g_p -+ M1   M2 +- g_n
   d_p -+         +- d_n       transformer: primary d_p..d_n, tap to vss
        +---------+                         secondary g_p..g_n, tap ct
   d_p, d_n -- tank (varactors on vtune, 2-bit MIM bank on b1 b0)
   d_p, d_n -- buffer (MIM coupling, CS stage, bias from ibuf) -- out_p, out_n
```

The transformer is a lumped model with k of 0.6 and Q of 10 on the primary (met5) and 7 on the secondary (met4) at 2.5 GHz, typical metal and 27 C, whose resistance follows each metal's corner and temperature. It is not drawn. Pair, tail, tank, buffer and amp_loop are drawn, and every figure below comes from their extracted netlists unless it says otherwise. gate_bias is simulated from its schematic. Every bench turns on BSIM4's intrinsic input resistance of the pair and varactors, which the kit's cards leave off.

## Pins

Subcircuit `kowhai_vco vdd vss iref vtune b0 b1 out_p out_n` (cells/kowhai_vco.spice).

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | core and buffer supply |
| vss | ground | substrate and primary centre tap |
| iref | input | reference current, 100 uA drawn out of the pin, made as a fixed voltage over res_high_po (below). The pin sits at 0.72 V or more, so the reference must sink down to 0.7 V |
| vtune | input | tuning voltage from the loop filter. Frequency falls as vtune rises in the lock range |
| b1, b0 | input | band code at CMOS levels. Band 0 (00) is the highest band and band 3 (11) the lowest |
| out_p, out_n | output | buffer outputs, each into a 50 fF divider input |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.8 | 1.98 | V |
| Temperature | 0 | 27 | 100 | C |
| vtune, specified range | 0.2 | | 1.4 | V |
| vtune while the loop runs | 0.5 | | 1.4 | V |
| Reference current | | 100 | | uA |
| Reference voltage error, over process, supply and temperature | -0.6 | | +0.6 | % |
| Load on out_p, out_n | | 50 | | fF |

The amplitude loop's setpoint is a copy of iref through a resistor of res_high_po units (50 kOhm each, 0.35 um by 49.2 um). iref must therefore be made as a fixed voltage over a res_high_po of the same units, so that the product of current and resistance does not follow the resistor's corner or temperature. The benches hold 0.25 V over twenty units in parallel. A reference that is constant in current would move the setpoint by +-14% over the corners and temperatures. The reference voltage's own error moves the amplitude one for one, and the window budget leaves it about +-1.0% (doc/design_review.rst, window budget).

## Power-up and band changes

At power-up the loop's integrator starts at 0 V, the least current, and rises at its slew rate until the core oscillates and the amplitude reaches the setpoint. With its integrator preset at regulation and without mismatch, the loop holds the amplitude at 0.449 to 0.499 V a side at the three corners of the sign-off and at slow process, 1.62 V, 100 C and fast process, 1.98 V, 0 C. At the five crossings of doc/crossings.md it holds 0.425 to 0.480 V, inside the window of 0.40 to 0.55 V, and at fs process, 1.62 V, 100 C with the passives high it falls under the window (Results). In the closed-loop runs below it holds 0.442 V at slow 120 us after the ramp, 7% under the swing bench's 0.476 V there, and 0.455 to 0.467 V at the others (README, closed-loop runs).

Power-up from a supply ramp of 1 us, band 3, vtune 1.4 V, closed-loop runs of 120 us at commit 55c30df (`make loop-runs`):

| Corner | Core starts after | Settled within 2% | Peak amplitude a side | Peak varactor oxide |
|---|---|---|---|---|
| fast process, 1.98 V, 0 C | about 15 us | 58 us | 0.525 V (12% over) | 1.918 V |
| typical | about 25 us | 79 us | no overshoot | 1.859 V |
| slow | about 35 us | 108 us | no overshoot | 1.838 V |
| fast | about 25 us | 83 us | no overshoot | 1.852 V |
| slow process, 1.62 V, 100 C, band 0 | about 75 us, estimated | about 200 us, estimated | not run | not run |

A PLL must therefore allow 120 us after power-up before it reads the frequency, and 200 us at slow process, high temperature and low supply. The last row is an estimate from vc's slew of 2.6 mV/us over the first 40 us (`make loop-slow-hot` at commit 55c30df), the vc of about 0.21 V at which the core starts there with the integrator held (loop_range) and the 0.50 V at which it regulates (swing), and the whole power-up there was not simulated. In band 1 at vtune 0.8 V, 120 us after the ramp, the amplitude is 0.444 V a side at slow, the least of the three corners (the sign-off's supply-ramp row, CI at commit b667e1c).

The tail gate filter (200 kOhm and 29 pF) and the loop both act after a band change. The integrator starts from the old band's value, so at fast process and 0 C a change from band 0 to band 3 starts 20% above the setpoint and recovers over 15 to 20 us. A band-select loop must wait for the amplitude to settle before it reads the frequency, and should change bands with vtune near the middle of its range.

## Tuning

Frequency falls as vtune rises over the lock range of 0.5 to 1.4 V. Below a peak near the bottom of the specified range it rises instead, because the varactor gate swings towards accumulation on its positive half-cycles. The peak lies at 0.26 V (typical) and 0.35 V (slow) in every band, and at the fast corner the curve falls from 0.2 V up. A loop that pulls vtune below the peak inverts its own feedback and drives vtune on to the low rail, so the PLL must:

- preset vtune to about 0.8 V before the loop closes;
- hold vtune between 0.5 and 1.4 V whenever the loop runs, with a clamp (see the absolute maximum ratings);
- choose the band whose lock point lies nearest the middle of the range.

Over 0.5 to 1.4 V the bands cover 2.35 to 2.65 GHz at the typical, slow and fast corners of the table, with overlap to spare. At slow process, 1.62 V and 100 C the lock range does not reach 2.65 GHz: band 0 falls with vtune from 0.2 V up and gives 2.614 GHz at 0.5 V (the tune_point bench at the slow corner run at 100 C, vtune 0.2, 0.35, 0.5 and 0.55 V, at commit 01a3105).

| Corner | Range over 0.5 to 1.4 V (GHz) | Least overlap (MHz) | Flattest Kvco (MHz/V) | Steepest Kvco (MHz/V) |
|---|---|---|---|---|
| typical | 2.224 to 2.705 | 116.4 | -82 (band 3, 1.35 to 1.40 V) | -360 (band 0, 0.85 to 0.90 V) |
| slow | 2.175 to 2.691 | 105.4 | -109 (band 3, 1.35 to 1.40 V) | -365 (band 0, 0.90 to 0.95 V) |
| fast | 2.265 to 2.676 | 100.4 | -49 (band 3, 1.35 to 1.40 V) | -331 (band 0, 0.65 to 0.70 V) |

Kvco is the slope between neighbouring 0.05 V points. The loop must be stable for Kvco from -49 to -365 MHz/V. These figures come from `make tune-sweep` on the extracted blocks at commit b667e1c (doc/sweeps.md). The sign-off holds the lock range's top, the bands' overlap over it and the sign of Kvco at its floor (rows lock_high, lock_overlap and lock_kvco).

![Frequency against vtune](plot_tuning.png)

## Absolute maximum ratings

| Parameter | Min | Max | Unit | Set by |
|---|---|---|---|---|
| Supply vdd | 0 | 1.98 | V | gate oxide of the pair and varactors at the top of the swing |
| vtune | 0 | 1.45 | V | varactor oxide at fast process, 1.98 V and 0 C, band 3, with mismatch |
| b1, b0 | 0 | vdd | V | inverter inputs |
| Temperature, operating | 0 | 100 | C | specification |

No gate oxide may see more than 1.98 V. The varactor oxide is vtune plus the tank's swing below ground, so it rises by 1 V for each volt of vtune. With the amplitude held by the loop, at fast process, 1.98 V and 0 C it reaches 1.98 V near vtune 1.513 V in band 3 and 1.517 V in band 0, and 2.44 V at vtune 1.98 V (`make vtune-max` at commit 3ddb34f, with the loop's earlier actuator, which held the amplitude there 7 mV higher than the present one). At vtune 1.45 V it is 1.916 V, which leaves room for the worst of 100 mismatch samples (27 mV over nominal, below) and the loop's offset there (up to 18 mV). A charge pump can drive vtune to either rail while the loop acquires, so the PLL must clamp vtune at 1.45 V or less. At vtune 0 V the largest oxide is the bank switches' 1.823 V, and the varactors see 0.47 V.

## Results

The figures below are from the sign-off in CI at commit b667e1c (`.ci/run` in a clean clone, `signoff run signoff/kowhai_tank.toml`, which ended SIGNOFF PASS) at the three corners of the locked limits: typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, 0 C, high R and C) and fast (ff, 1.98 V, 100 C, low R and C). Pair, tail, tank, buffer and amp_loop are simulated from their extracted netlists and gate_bias from its schematic, so signoff marks the rows 'met on the schematic'. The worst value over each row's grid is given.

| Parameter | Worst | Limit | Bench | Corner and point |
|---|---|---|---|---|
| Frequency at vtune 0.8 V, band nearest 2.5 GHz | 2.514 GHz (2.497 to 2.514) | 2.35 to 2.65 GHz | vco | typical, band 1 |
| Lowest frequency of all bands | 2.269 GHz | at most 2.35 GHz | tune | fast, band 3, vtune 1.4 V |
| Highest frequency of all bands | 2.697 GHz | at least 2.65 GHz | tune | slow, band 0, vtune 0.2 V |
| Least overlap of adjacent bands | 105.6 MHz | at least 0 | tune | slow |
| Highest frequency at vtune 0.5 V | 2.675 GHz | at least 2.65 GHz | model | fast, band 0 |
| Least overlap over vtune 0.5 to 1.4 V | 99.0 MHz | at least 0 | model | fast |
| Greatest Kvco at vtune 0.5 V | -75.8 MHz/V | at most 0 | model | slow |
| Start-up to 90% after a 10 mV kick | 8.62 ns | at most 150 ns | startup | slow, band 3, vtune 1.4 V |
| Buffer output | 1250 mVpp | at least 600 mVpp | swing | fast, band 0, vtune 0.2 V |
| Gate oxide, pair and varactors | 1.861 V | at most 1.98 V | swing | slow, band 0, vtune 1.4 V |
| Gate oxide, 10 mismatch samples | 1.871 V | at most 1.98 V | swing | fast, band 0, vtune 1.4 V |
| Pushing over 1.62 to 1.98 V | 12.9 MHz/V | at most 40 MHz/V | vco | slow |
| Core, buffer and loop power | 4.65 mW | at most 14 mW | vco | typical, band 3 |
| Phase noise at 1 MHz, estimate | -114.22 dBc/Hz | at most -108 dBc/Hz | pnoise | fast, band 0, vtune 0.2 V |
| Phase noise at 1 MHz, typical, estimate (stretch) | -114.52 dBc/Hz | at most -114 dBc/Hz | pnoise | typical, band 0, vtune 0.2 V |
| Model against transistors | 0.547% | at most 1% | model | slow |

The amplitude held by the loop lies between 0.453 and 0.499 V a side over the swing grid of the three corners, 0.453 to 0.462 V at slow process, 1.62 V, 100 C and 0.449 to 0.465 V at fast process, 1.98 V, 0 C, and 0.427 to 0.482 V under ten mismatch samples at those two points. With the passives low at slow and sf process, 1.62 V, 0 C it is 0.442 to 0.469 V, and with fast transistors at 1.98 V, 100 C and the passives high 0.425 to 0.446 V (signoff/crossings.toml in the same CI run). With the passives low the loop regulates just above its least current, with vc at 0.05 to 0.14 V (`make crossings` at commit b446a9f). At fs process, 1.62 V, 100 C with the passives high it held 0.394 to 0.431 V, under the window at vtune 1.4 V, in a run with its block from the schematic at commit ca7b976. No other crossing has a recorded run of the loop. The varactor oxide at fast process, 1.98 V and 0 C is 1.859 V, and 1.874 V under mismatch. A supply step from 1.62 to 1.98 V in 1 ns there puts at most 1.863 V on any gate oxide over the following microsecond. The project's other rows are in the README with the same run.

Pushing was also measured at the tuning ends (`make pushing-ends` at commit 3ddb34f). It is largest in band 0 and at vtune 0.2 V:

| Corner | vtune 0.2 V | vtune 0.8 V | vtune 1.4 V |
|---|---|---|---|
| typical | 15.6 | 14.3 | 12.0 |
| slow | 16.5 | 15.6 | 13.1 |
| fast | 15.2 | 13.4 | 11.5 |

Pushing is in MHz/V, the largest of the four bands, and positive everywhere.

### Per band

At the typical corner, from the same sign-off run (vco at vtune 0.8 V, tune at 0.2 and 1.4 V), with R_diff and Q_L of the open-loop tank at vtune 0.2 and 1.4 V from its pnoise runs:

| Band | b1 b0 | f at 0.8 V (GHz) | Range over vtune 0.2 to 1.4 V (GHz) | Amplitude a side (V) | Power (mW) | R_diff (Ohm) | Q_L |
|---|---|---|---|---|---|---|---|
| 0 | 00 | 2.615 | 2.466 to 2.731 | 0.493 | 4.60 | 1001 / 1044 | 6.7 / 7.7 |
| 1 | 01 | 2.514 | 2.378 to 2.618 | 0.494 | 4.57 | 987 / 1001 | 6.8 / 7.7 |
| 2 | 10 | 2.422 | 2.297 to 2.514 | 0.496 | 4.63 | 963 / 956 | 6.9 / 7.5 |
| 3 | 11 | 2.343 | 2.228 to 2.426 | 0.497 | 4.65 | 937 / 917 | 7.0 / 7.5 |

### Buffer output

At typical, band 1 and vtune 0.8 V (buffer_wave bench of the datasheet's sweeps, not a sign-off row), the VCO runs at 2.514 GHz with 0.494 V a side on the tank, and each output gives about 0.94 Vpp into its 50 fF load about a 1.1 V common mode, and 1.67 Vpp differential (`make plots` at commit b667e1c).

![Buffer output](plot_buffer.png)

### Mismatch

The sign-off runs ten fixed-seed mismatch samples where matching matters. A longer run of 100 samples at fast process, 1.98 V and band 3, vtune 1.4 V (`make oxide-mismatch` at commit 0604323) gives:

| Temperature | Varactor oxide, worst | Mean | Sigma | Samples over 1.98 V |
|---|---|---|---|---|
| 100 C | 1.878 V | 1.851 V | 12.0 mV | 0 of 100 |
| 0 C | 1.891 V | 1.864 V | 11.4 mV | 0 of 100 |

These samples were run with the loop's actuator of that commit, a follower into a resistor, which held the amplitude there 7 mV higher than the present one (0.472 against 0.465 V in band 3, swing row). The kick runs preset the loop where the detector's error is zero, so these samples leave out the error amplifier's offsets. At fast process, 1.98 V and 0 C the closed loop settles at 0.467 V a side against the preset's 0.465 V (`make loop-runs` at commit 55c30df).

## Model

model/kowhai_vco.sv is a real-number SystemVerilog model for the PLL's simulations. In band b,

    f = F0[b] + K1[b] u + K2[b] u^2 + K3[b] u^3 + KP (vdd - 1.8),   u = vtune - 0.8 V

Its ports are enable, b1 and b0, vtune and vdd as reals, out_p and out_n as edges at f, and freq as a real in Hz. Outside vtune 0.2 to 1.4 V or vdd 1.62 to 1.98 V, or with an X or Z on enable, b1 or b0, it prints a message and drives X on the edges and NaN on freq. Below vtune 0.5 V it prints one warning for each excursion and runs on. Start-up and bias settling are not modelled.

The parameters of each corner are fitted by the model bench to transistor runs at vtune 0.2, 0.35, 0.8 and 1.4 V in every band, and at 1.62 and 1.98 V in the band nearest 2.5 GHz at vtune 0.8 V. `make model-params` writes them to model/params/CORNER.svh, which the model includes through the KOWHAI_VCO_PARAMS define. From `make model-params` at commit b446a9f:

| Parameter | Band | Typical | Slow | Fast |
|---|---|---|---|---|
| F0 (GHz) | 0 | 2.6102 | 2.6139 | 2.5755 |
|  | 1 | 2.5103 | 2.4978 | 2.4928 |
|  | 2 | 2.4183 | 2.3928 | 2.4154 |
|  | 3 | 2.3396 | 2.3042 | 2.3484 |
| K1 (MHz/V) | 0 | -347.9 | -316.1 | -335.9 |
|  | 1 | -311.6 | -276.9 | -308.3 |
|  | 2 | -279.4 | -243.5 | -282.9 |
|  | 3 | -253.3 | -217.2 | -261.5 |
| K2 (MHz/V^2) | 0 | -46.8 | -126.8 | 78.9 |
|  | 1 | -46.8 | -117.2 | 69.9 |
|  | 2 | -46.1 | -107.9 | 61.8 |
|  | 3 | -44.9 | -99.7 | 55.3 |
| K3 (MHz/V^3) | 0 | 343.6 | 282.5 | 324.4 |
|  | 1 | 301.5 | 238.1 | 297.5 |
|  | 2 | 264.8 | 202.1 | 272.3 |
|  | 3 | 236.1 | 175.1 | 251.0 |
| KP (MHz/V) | all | 11.75 | 18.73 | 1.42 |

F0 is referred to 1.8 V through KP, so at the slow corner's 1.62 V the frequency at vtune 0.8 V is F0 less 3.4 MHz.

The bench checks the model in Icarus against transistor runs at vtune 0.5 and 1.1 V in every band and at one supply point. The worst error is 0.229% at typical, 0.547% at slow and 0.514% at fast, each at vtune 1.1 V (sign-off in CI at commit b667e1c). Over the 0.05 V sweep of `make tune-sweep` it stays within 0.46% everywhere. Its slope between 1.35 and 1.40 V is wrong at the fast corner, +51 to +77 MHz/V against the transistors' -49 to -62 MHz/V, so a loop simulated with it at the fast corner sees the wrong sign of gain at the top of the range. That stands open in signoff/pending.

## Phase noise and jitter

ngspice has no periodic noise analysis, so the phase noise is an estimate. It is the power sum of Leeson's relation (loaded Q from open-loop AC, the drain noise from .noise and the amplitude from a transient) and the terms of the bias nodes (tail gate, reference input, centre tap, buffer gates), the amplitude loop's devices and the tail's drain noise, each a node's noise density from .noise times the frequency's sensitivity to that node. Over the three corners, four bands and vtune 0.2, 0.8 and 1.4 V it lies between -117.5 and -114.22 dBc/Hz at 1 MHz, worst at fast, band 0, vtune 0.2 V, and -114.52 dBc/Hz at worst at typical (sign-off in CI at commit b667e1c). The estimate omits flicker upconversion, which the jitter budget sizes separately.

![Phase noise against offset](plot_phase_noise.png)

Outside the PLL's bandwidth the VCO's phase noise sets the jitter. The budget in doc/jitter.md integrates each term from the bandwidth to 2.5 GHz, the Nyquist frequency of 5 Gb/s, with the supply's noise through the pushing of each point for a supply of 30 nV/rtHz. At the worst of the 36 points (fast, band 1, vtune 0.8 V, 2.488 GHz) it comes to the figures below, written by `make jitter` from the runs of `make jitter-runs` at commit 3ddb34f on the extracted blocks. Those runs had the loop's earlier actuator, whose own term was some 4 dB under the present one's (-140.0 against -136.3 dBc/Hz at typical, band 0, vtune 1.4 V), which moves the total by under 1 fs; they were not run again.

| Term | L at 1 MHz (dBc/Hz) | Jitter from 1 MHz (fs rms) |
|---|---|---|
| Leeson | -116.5 | 136 |
| Leeson floor beyond f_osc / (2 QL) | -161.9 | 37 |
| Tail gate | -124.1 | 56 |
| Reference input | -145.5 | 5 |
| Centre tap | -127.8 | 37 |
| Tail drain noise | -123.0 | 61 |
| Pair common mode | -146.4 | 4 |
| Buffer gates | -128.0 | 36 |
| Amplitude loop | -140.0 | 9 |
| Supply through pushing | -132.6 | 21 |
| Flicker upconversion, within the terms above | -129.4 | 22 |
| Total | -114.5 | 173 |

The budget assumes a PLL bandwidth of 1 MHz, and gives 124 fs from 2 MHz and 83 fs from 5 MHz. The link's architecture gives the VCO a random-jitter share of 1 ps rms, 0.005 UI at 5 Gb/s, which the budget's 173 fs (0.00086 UI) meets with a factor of 5.8. For comparison, the PCI Express Base Specification, section 4.3.7, Refclk Specifications for 5.0 GT/s, is quoted by secondary sources as allowing 3.1 ps rms of reference-clock jitter with a common clock, over 1.5 MHz to Nyquist. That figure was not read in the specification itself, and it bounds the reference clock, not the PLL's VCO. Over the same band the VCO adds 142 fs. The budget's runs, commits and assumptions are in doc/jitter.md.

## Layout

Pair, tail, tank, buffer and amp_loop are drawn in Magic from the kit's device generators (layout/*.tcl), with zero DRC errors and an LVS match in each block's own sign-off (each of them SIGNOFF PASS in the CI run at commit b667e1c). The blocks are not yet assembled into one cell, and the transformer is not drawn.

| Block | Area (um2) | Row of the block's own sign-off | Worst |
|---|---|---|---|
| pair | 948 | differential gm at 0.6 mA a device, at least 6 mS | 6.63 mS (fast) |
| tail | 25516 | tail current per finger, 90 to 110% | 98.97 to 101.53% (slow) |
| tank | 3821 | capacitance ratio over vtune, at least 1.22 | 1.331 (slow, band 3) |
| buffer | 1361 | output into 50 fF a side, at least 900 mVpp | 992 mVpp (fast) |
| amp_loop | 22449 | sink current into im with vc at the supply, 2.375 to 2.625 iref | 2.538 to 2.580 iref (fast) |

Most of the tail's area is its sixteen 30 um filter capacitors, and most of the loop's its 7.2 pF integrator and the reference copies. The drawn pair and tank, side by side:

![Pair and tank](plot_core.png)

## Open items

The following are not met or not covered, and stand in signoff/pending:

- Kvco is positive below the peak of the tuning curve, inside the specified vtune range (above);
- vtune above 1.45 V overstresses the varactors, so the PLL must clamp it;
- the model's slope at the top of the range has the wrong sign at the fast corner;
- a band change leaves the amplitude above the window until the loop recovers, and no row covers it;
- the amplitude budget leaves about +-1.0% for the chip's reference voltage;
- the amplitude at fs process, 1.62 V, 100 C with the passives high, 0.394 V a side at least, is under the window (Results);
- the lock range's top at slow process, 1.62 V and 100 C is 2.614 GHz, under 2.65 GHz (Tuning);
- the error amplifier's offset where the loop regulates at its lowest vc (fast process, 0 C);
- the power-up time at slow process, 1.62 V and 100 C, which was estimated and not simulated whole;
- there is no power-down mode.
