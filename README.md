# kowhai-tank

kowhai-tank is a 2.5 GHz differential LC VCO, delivered as hard IP on SKY130, for the clock PLL of a 5 Gb/s serial-link transceiver. The core is an all-PMOS common-source transformer-feedback pair: each drain sits on one end of the transformer primary, whose centre tap is grounded, and each gate on the matching end of the secondary. The drains idle at 0 V and swing about 0.47 V either side of ground. A pfet_01v8 varactor pair and a 2-bit cap_mim_m3_1 bank tune four overlapping bands, and an AC-coupled common-source buffer drives the divider. An amplitude loop steers the tail's mirror current to hold the swing at 0.45 to 0.50 V a side at the three corners of the sign-off, at slow process, 1.62 V, 100 C and at fast process, 1.98 V, 0 C. The other crossings that were run are in the amplitude loop's section.

The datasheet is doc/datasheet.md.

```
            vdd
             |
  iref --> amp_loop (reference copies, trough detector, error amplifier, integrator)
             | im (0.6 to 2.5 iref)              ^ d_p, d_n
  tail (PMOS mirror, RC filter, band-selected fingers) --> ibuf
             | s
        +----+----+
        |  pair   |            gate_bias (res_high_po divider) --> ct
   g_p -+ M1   M2 +- g_n
   d_p -+         +- d_n       transformer: primary d_p..d_n, tap to vss
        +---------+                         secondary g_p..g_n, tap ct
   d_p, d_n -- tank (varactors on vtune, 2-bit MIM bank on b1 b0)
   d_p, d_n -- buffer (MIM coupling, CS stage, bias from ibuf) -- out_p, out_n
```

Pair, tail, tank, buffer and amp_loop are drawn in Magic from the kit's device generators (layout/*.tcl), pass DRC and netgen LVS, and are simulated from their extractions. gate_bias is not drawn and is simulated from its schematic. The transformer is a lumped model (cells/transformer.spice) with Q of 10 on the primary (met5) and 7 on the secondary (met4) at 2.5 GHz, typical metal and 27 C. Its series resistors follow the corner's sheet resistance of each metal and the kit's temperature coefficients. It is not a drawn coil. The routing between blocks is held in `wire_route` (cells/wires.spice) as computed wire and poly resistance and capacitance.

The kit's pfet cards leave BSIM4's intrinsic input resistance off (rgatemod = 0), which makes the pair's gates and the varactors lossless capacitors at RF. Every bench turns it on for the pair and varactors (rgatemod = 3 with the cards' own xrcrg1 and xrcrg2) by an instance `alter` after each reset, in benches/rf_losses.inc, and prints how many devices carry it (rgate_on). A project row holds that count on every bench. With it the tank's loaded Q falls to 6 to 8 (below), and the varactors are 0.26 um long, contacted at both ends, to keep their channel resistance low.

## Pins

Subcircuit `kowhai_vco vdd vss iref vtune b0 b1 out_p out_n` in `cells/kowhai_vco.spice`.

| Pin | Direction | Use |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V, core, buffer and amplitude loop |
| vss | ground | substrate and primary centre tap |
| iref | input | 100 uA drawn out of the pin by the reference, made on chip as a fixed voltage over res_high_po (see below). The pin sits at 0.72 V or more, so the reference must sink down to 0.7 V |
| vtune | input | 0.2 to 1.4 V. Frequency falls as vtune rises |
| b1, b0 | input | band code at CMOS levels. Band 0 is the highest band, band 3 the lowest |
| out_p, out_n | output | buffer outputs, each into a 50 fF divider input |

The amplitude loop's setpoint is a copy of iref through a resistor of res_high_po units (50 kOhm each, 0.35 um by 49.2 um). iref must therefore be made as a fixed voltage over a res_high_po of the same units, as the bench makes it (0.25 V over twenty units in parallel), so that the product of current and resistance does not follow the resistor's corner or temperature. A reference that is constant in current would move the amplitude with the resistors, by up to +19% and -16% at the specification's crossings.

After power-up the loop starts at its least current and settles within 2% in 58 us at fast process and 0 C, in 79 to 108 us at the three corners, and in an estimated 200 us at slow process, 1.62 V and 100 C (closed-loop runs below). The tail gate filter (200 kOhm, 29 pF) and the loop both act after a band change, so a band-select loop must wait for the amplitude to settle before it reads the frequency.

## Amplitude loop

cells/amp_loop.spice holds the drain amplitude a side. Two small pfet_01v8 followers with their gates on d_p and d_n hold a node, det, at the troughs, and a replica follower gives the level that det would sit at with no swing. The detector's bias current flows through the setpoint resistor to det, and an NMOS-input error amplifier compares the node above it (sense) with the replica and integrates the difference on 7.2 pF (vc). vc steers up to 2 iref through a PMOS pair against vr, a copy of iref across three setpoint units, and the output mirrors sink the steered part and a base of 0.5 iref from the tail's mirror input (im). The pair's two halves match and vr follows the reference, so the least current, with vc at 0 V, is 0.60 to 0.63 iref at every corner, under the some 0.65 iref that the core needs for the setpoint where the tank's loss is least (slow or sf process, 0 C, passives low). The loop crosses over at 6 to 11 kHz, behind the tail gate filter, so its own noise at 1 MHz is far under the tail's. At power-up vc starts at 0 V, the least current, and rises only while the detector sees less than the setpoint.

With its integrator preset at regulation and without mismatch, the loop holds the amplitude at 0.449 to 0.499 V a side at the three corners of the sign-off and at slow process, 1.62 V, 100 C and fast process, 1.98 V, 0 C (Results). At the five crossings of doc/crossings.md it holds 0.425 to 0.480 V, inside the window of 0.40 to 0.55 V but under 0.45 V at three: 0.442 V at slow and 0.443 V at sf process at 1.62 V, 0 C with the passives low, where vc regulates at 0.05 to 0.14 V, just above the least current, and 0.425 V at fast process, 1.98 V, 100 C with the passives high (`make crossings` at commit b446a9f). At fs process, 1.62 V, 100 C with the passives high it held 0.394 to 0.431 V, under the window at vtune 1.4 V, in a run with its block from the schematic at commit ca7b976, which stands in signoff/pending. No other crossing has a recorded run of the loop. From the supply ramp, the closed loop holds 0.442 V at slow 120 us after it, 7% under the swing bench's 0.476 V there (Closed-loop runs).

The window budget, the loop's dynamics and the reviews of the loop are in doc/design_review.rst.

## Results

The figures are from the CI run at commit b667e1c (`.ci/run` in a clean clone), whose `signoff run signoff/kowhai_tank.toml` simulated pair, tail, tank, buffer and amp_loop from their extractions and gate_bias from its schematic, at the three corners of the locked limits: typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, 0 C, high R and C) and fast (ff, 1.98 V, 100 C, low R and C). It ended SIGNOFF PASS. The worst value over each row's grid is given. signoff marks every row 'met on the schematic', since gate_bias is not drawn.

`.ci/run` in a clean clone at commit e4f1010, with a copy of shared/ beside it and an empty HOME, alone on the machine, took 44 minutes of wall time and 218 CPU-minutes on 8 cores (`/usr/bin/time`; 49 minutes and 249 CPU-minutes at 29d4abe). It ended with every configuration SIGNOFF PASS and every figure of the VCO's and the crossings' sign-off equal to those at b667e1c. That is over both the 30 minutes of wall time that CI aims at and the project's bound of 150 CPU-minutes. The supply-ramp bench is the largest part: at typical and slow it simulates some 90 us of oscillation while the loop raises the current, since the core now starts 25 to 35 us after the ramp. Its three runs took 26 to 29 minutes each at commit e4f1010. That stands in signoff/pending, with what was tried.

| Row | Worst | Limit | Bench | Where |
|---|---|---|---|---|
| Frequency at vtune 0.8 V, band nearest 2.5 GHz | 2.514 GHz (2.497 to 2.514) | 2.35 to 2.65 GHz | vco | typical, band 1 (slow 2.497, fast 2.497) |
| Lowest frequency of all bands | 2.269 GHz | at most 2.35 GHz | tune | fast |
| Highest frequency of all bands | 2.697 GHz | at least 2.65 GHz | tune | slow |
| Least overlap of adjacent bands | 105.6 MHz | at least 0 | tune | slow |
| Start-up to 90% after a 10 mV kick | 8.62 ns | at most 150 ns | startup | slow, band 3, vtune 1.4 V |
| Buffer output | 1250 mVpp | at least 600 mVpp | swing | fast, band 0, vtune 0.2 V |
| Gate oxide, pair and varactors | 1.861 V | at most 1.98 V | swing | slow, band 0, vtune 1.4 V |
| Gate oxide, 10 mismatch samples | 1.871 V | at most 1.98 V | swing | fast, band 0, vtune 1.4 V |
| Pushing over 1.62 to 1.98 V | 12.9 MHz/V | at most 40 MHz/V | vco | slow |
| Core, buffer and loop power | 4.65 mW | at most 14 mW | vco | typical (band 3) |
| Phase noise at 1 MHz, estimate | -114.22 dBc/Hz | at most -108 dBc/Hz | pnoise | fast, band 0, vtune 0.2 V |
| Phase noise at 1 MHz, typical, estimate | -114.52 dBc/Hz | at most -114 dBc/Hz (stretch) | pnoise | typical, band 0, vtune 0.2 V |
| Drain-source and junction peak of the pair | 1.752 V | reported only | swing | slow, band 3, vtune 1.4 V |
| Model against transistors | 0.547% | at most 1% | model | slow |

The project's own rows in the same run:

| Row | Worst | Limit | Where |
|---|---|---|---|
| Least amplitude a side, four bands at vtune 0.8 V | 0.481 V | at least 0.40 V | fast |
| Amplitude a side held by the loop, swing grid of the three corners | 0.453 to 0.499 V | 0.40 to 0.55 V | slow, band 3, vtune 0.8 V (top) |
| Same at slow process, 1.62 V and 100 C, bands 0 and 3, vtune 0.2 and 1.4 V | 0.453 to 0.462 V | 0.40 to 0.55 V | band 0, vtune 0.2 V |
| Same, 10 mismatch samples, band 0, vtune 1.4 V | 0.427 to 0.472 V | 0.40 to 0.55 V | sample 6 |
| Same at fast process, 1.98 V and 0 C | 0.449 to 0.465 V | 0.40 to 0.55 V | band 0, vtune 0.2 V |
| Same, 10 mismatch samples, band 3, vtune 1.4 V | 0.438 to 0.482 V | 0.40 to 0.55 V | sample 6 |
| Buffer output at slow process, 1.62 V and 100 C | 1280 mVpp | at least 600 mVpp | band 0, vtune 0.2 V |
| Same, 10 mismatch samples | 1275 mVpp | at least 600 mVpp | band 0, vtune 1.4 V |
| Varactor oxide at fast process, 1.98 V and 0 C | 1.859 V | at most 1.98 V | band 0, vtune 1.4 V |
| Same, 10 mismatch samples | 1.874 V | at most 1.98 V | band 3, vtune 1.4 V |
| Every gate oxide over 1 us after the supply steps from 1.62 to 1.98 V in 1 ns | 1.863 V | at most 1.98 V | fast, 0 C, band 3, vtune 1.4 V |
| Gain margin of the amplitude loop | 38.7 dB | at least 10 dB | typical, band 3, vtune 1.4 V |
| Phase margin of the amplitude loop | 72.8 degrees | at least 45 degrees | typical, band 3, vtune 1.4 V |
| Same two at fast process, 1.98 V and 0 C | 36.8 dB, 70.9 degrees | at least 10 dB, 45 degrees | band 3, vtune 1.4 V |
| Bank switch oxide | 1.829 V | at most 1.98 V | fast, band 3, vtune 0.8 V |
| Buffer oxide | 1.325 V | at most 1.98 V | fast, band 3, vtune 1.4 V |
| Pair margin to triode | 0.364 V | at least 0.1 V | fast, band 3, vtune 0.8 V |
| Same, 10 mismatch samples | 0.380 V | at least 0.1 V | fast, band 3, vtune 0.2 V |
| Start-up, 10 mismatch samples | 9.10 ns | at most 150 ns | slow, band 3, vtune 1.4 V |
| Common-mode growth after a common-mode kick | -645/us | negative | fast, band 3, vtune 1.4 V |
| Same, 10 mismatch samples | -792/us | negative | typical, band 3, vtune 1.4 V |
| Settled common mode after a one-sided kick | 0.044 | at most 0.1 of the differential amplitude | slow, band 3, vtune 0.2 V |
| Same, 10 mismatch samples | 0.041 | at most 0.1 | typical, band 3, vtune 0.2 V |
| Amplitude 120 us after a 1 us supply ramp, no kick | 0.444 V | at least 0.3 V | slow, band 1, vtune 0.8 V |
| Open-loop peaks between 1.5 and 4.5 GHz | exactly 1 | exactly 1 | every band and vtune |
| Secondary resonance | 4.571 GHz | at least 4.5 GHz | slow, band 3, vtune 0.2 V |
| Highest frequency at vtune 0.5 V, the lock range's floor | 2.675 GHz | at least 2.65 GHz | fast |
| Least overlap of adjacent bands over vtune 0.5 to 1.4 V | 99.0 MHz | at least 0 | fast |
| Greatest Kvco at vtune 0.5 V | -75.8 MHz/V | at most 0 | slow |
| Pair and varactor devices with the intrinsic input resistance on | 4 | exactly 4 | every bench |

The loop's window rows at slow, 100 C and fast, 0 C are the specification's crossings where the tank's loss is highest and lowest. The supply ramp's row reads the amplitude 120 us after the ramp. The core starts there from the ramp alone, once the loop has raised the current far enough, and 120 us after the ramp the amplitude is 4 to 10% short of the 0.481 to 0.495 V that the swing bench reads there with the loop preset at regulation (slow the most). The recorded runs from the ramp to regulation are below.

The planted circuit faults are both caught in that run. The secondary wound in phase with the primary (tests/faults/secondary_polarity.patch) fails the amplitude row. Bank bit 1 built from bit 0's MIM unit in schematic and layout alike (tests/faults/bank_bit1_unit.patch, rebuilt by `make extract` in the copy) fails cover_low. The project's own open items, listed in signoff/pending, are not rows of the run.

The drawn blocks are signed off on their own in the same way (`signoff run signoff/BLOCK.toml`: DRC, LVS, extraction and one or two rows each). All five ended SIGNOFF PASS in the same CI run:

| Block | Row | Worst | Limit | Area |
|---|---|---|---|---|
| pair | differential gm at 0.6 mA a device | 6.63 mS (fast) | at least 6 mS | 948 um2 |
| tail | tail current over half the reference for each finger on | 98.97 to 101.53% (slow, band 0) | 90 to 110% | 25516 um2 |
| tank | capacitance ratio over vtune, bands 0 and 3 | 1.331 (slow, band 3) | at least 1.22 | 3821 um2 |
| buffer | output into 50 fF a side | 992 mVpp (fast) | at least 900 mVpp | 1361 um2 |
| amp_loop | sink current into im over iref with vc at the supply | 2.538 to 2.580 (fast) | 2.375 to 2.625 | 22449 um2 |

The pair and tank sign-offs also hold the count of devices that carry the intrinsic input resistance at 2. Most of the tail's area is its 16 filter capacitors, and most of the loop's its 7.2 pF integrator and the reference copies. The planted layout fault (tank switch drawn with half its fingers) is caught by the tank's LVS. Plots are in doc/layout_pair.png, doc/layout_tail.png, doc/layout_tank.png, doc/layout_buffer.png and doc/layout_amp_loop.png, written by `make layout-png`.

### Per band

At the typical corner, from the same run (vco at vtune 0.8 V with the loop preset at regulation, tune at 0.2 and 1.4 V). R_diff and Q_L are from the open-loop tank in pnoise, with the losses on:

| Band | f at 0.8 V (GHz) | Range over vtune (GHz) | Amplitude a side (V) | Power (mW) | R_diff at 0.2 / 1.4 V (Ohm) | Q_L at 0.2 / 1.4 V |
|---|---|---|---|---|---|---|
| 0 | 2.615 | 2.466 to 2.731 | 0.493 | 4.60 | 1001 / 1044 | 6.7 / 7.7 |
| 1 | 2.514 | 2.378 to 2.618 | 0.494 | 4.57 | 987 / 1001 | 6.8 / 7.7 |
| 2 | 2.422 | 2.297 to 2.514 | 0.496 | 4.63 | 963 / 956 | 6.9 / 7.5 |
| 3 | 2.343 | 2.228 to 2.426 | 0.497 | 4.65 | 937 / 917 | 7.0 / 7.5 |

Over the three corners, bands 0 to 3 and vtune 0.2 and 1.4 V, R_diff lies between 843 and 1044 Ohm and Q_L between 6.5 and 7.7, against 1130 to 1360 Ohm and 8.7 to 9.5 before the losses were simulated. The loss is largest near vtune 0.8 V, where the varactors cross their threshold (870 Ohm and Q_L 6.0 at typical, band 0).

### Phase noise

The estimate is the power sum of eight terms at 1 MHz, each printed by pnoise:

- Leeson's relation with the loaded Q from open-loop AC, the differential drain noise from .noise and the amplitude from a transient;
- the tail gate (gt), the reference input, the centre tap (ct) and the buffer's gates, each as the node's noise density from .noise times the frequency's sensitivity to that node, measured by two short transients that step it;
- the amplitude loop's own devices, as their share of the noise on the tail gate;
- the tail devices' own drain noise on s times the frequency's sensitivity to the tail current.

The step runs hold the loop's integrator at its preset, as it is at 1 MHz. The estimate leaves out flicker upconversion. At typical, band 0:

| Term (dBc/Hz) | vtune 0.2 V | vtune 0.8 V | vtune 1.4 V |
|---|---|---|---|
| Leeson | -115.4 | -116.7 | -117.3 |
| Tail gate | -131.5 | -127.8 | -124.4 |
| Reference input | -151.8 | -148.2 | -144.7 |
| Centre tap | -127.5 | -128.3 | -129.4 |
| Buffer gates | -125.6 | -126.7 | -126.7 |
| Amplitude loop | -143.4 | -140.0 | -136.2 |
| Tail drain noise | -130.0 | -126.7 | -123.3 |
| Sum | -114.5 | -115.4 | -115.2 |

Leeson's term sets the estimate, with a loaded Q of 6 to 8 against 9 to 10 before the losses were simulated. The worst point is now at vtune 0.2 V, where the amplitude a side is held near 0.45 V and Q_L is lowest, and meets the -114 dBc/Hz stretch at typical by 0.52 dB. At vtune 1.4 V the frequency moves by -587 MHz/V of tail gate voltage, which makes the tail terms the next largest. The loop's own devices add 0.37 nV/rtHz to the tail gate's 1.44 nV/rtHz at 1 MHz. Over the 36 points of the three corners the estimate lies between -117.5 and -114.22 dBc/Hz (the CI run at commit b667e1c).

### Model

model/kowhai_vco.sv is a real-number SystemVerilog model of the VCO for the PLL's simulations. In band b it runs at

    f = F0[b] + K1[b] u + K2[b] u^2 + K3[b] u^3 + KP (vdd - 1.8),   u = vtune - 0.8 V

and gives out_p and out_n as edges at that frequency and the frequency as a real. vtune outside 0.2 to 1.4 V, vdd outside 1.62 to 1.98 V, or an X or Z on enable, b1 or b0 gives a message and X outputs. vtune below 0.5 V gives a warning, once an excursion, since the tuning curve can rise with vtune there.

The model bench (benches/model.tcl) simulates the transistors at each corner at vtune 0.2, 0.35, 0.8 and 1.4 V in every band, and at 1.62 and 1.98 V in the band nearest 2.5 GHz at vtune 0.8 V, and fits the cubic and KP. It then runs the model in Icarus at vtune 0.5 and 1.1 V in every band and at one supply point two bands away, and compares with transistor runs there. `make model-params` writes each corner's fit to model/params/CORNER.svh.

| Corner | Worst check | Lock range top | Least overlap over 0.5 to 1.4 V | Greatest Kvco at 0.5 V |
|---|---|---|---|---|
| typical | 0.229% | 2.705 GHz | 117.0 MHz | -130 MHz/V |
| slow | 0.547% | 2.691 GHz | 107.3 MHz | -76 MHz/V |
| fast | 0.514% | 2.675 GHz | 99.0 MHz | -216 MHz/V |

These are from the CI run at b667e1c, and the parameter files from `make model-params` at commit b446a9f, on the same circuit. The last three columns are the project's rows lock_high, lock_overlap and lock_kvco. Below about 0.26 V (typical) and 0.35 V (slow) the tuning curve rises with vtune, so the datasheet holds vtune between 0.5 and 1.4 V while the loop runs, and the rows check that the bands still cover the window there. Kvco at the floor is the slope between runs at 0.45 and 0.5 V. At the fast corner the model's slope between 1.35 and 1.40 V has the wrong sign (doc/sweeps.md), which stands in signoff/pending.

### Closed-loop runs

The sign-off runs the loop's stability as margins composed from short runs, and every kick run starts with the loop's integrator preset at its regulated value. The closed-loop transients take over an hour of CPU each, so `make loop-runs` runs them outside CI and records them in build/loop_runs/results.md with their command and commit: power-up from the supply ramp at the three corners and at fast, 0 C, and a step of the tank's loss at typical (band 3, vtune 1.4 V).

At commit 55c30df (`make loop-runs`, band 3, vtune 1.4 V, 20 ps steps):

| Run | Settled amplitude (V) | Regulated, swing row (V) | Peak amplitude (V) | Peak varactor oxide (V) | Settling to 2% |
|---|---|---|---|---|---|
| Power-up, typical, 120 us | 0.465 | 0.468 | 0.465 | 1.859 | 79 us |
| Power-up, slow, 120 us | 0.442 | 0.476 | 0.447 | 1.838 | 108 us |
| Power-up, fast, 120 us | 0.455 | 0.458 | 0.456 | 1.852 | 83 us |
| Power-up, fast, 0 C, 120 us | 0.467 | 0.465 | 0.525 (12% over) | 1.918 | 58 us |
| Loss step, typical, 100 us | 0.466 before, 0.464 after | 0.468 | 0.585 | 1.972 | 47 us after the step |

The amplitude is the mean of the differential swing's magnitude times pi/4, which reads a sinusoid's amplitude a side. At fast process and 0 C the core starts at the least current some 15 us after the ramp, and the amplitude overshoots by 12% while the tail filter settles, with 1.918 V at most on the varactor oxide. At the three corners the core starts once vc has slewed up, about 25 us after the ramp at typical and fast and 35 us at slow, and the amplitude then rises without overshoot. Until the detector sees the setpoint, the error amplifier raises vc at 2.9 (slow) to 4.2 mV/us (typical). The loss step takes away 5 kOhm across the tank, about a fifth of its loss, in 10 ns, and the amplitude jumps before any loop of this speed can act, then settles back.

At slow process, 1.62 V, 100 C, band 0, vc rises from 0.038 to 0.115 V between 10 and 40 us with the core dead, a slew of 2.6 mV/us (`make loop-slow-hot` at commit 55c30df). With the integrator held, the core starts there once vc reaches about 0.21 V (loop_range), about 75 us after the ramp at that slew, and it regulates with vc at 0.50 V (swing), so power-up takes an estimated 200 us. That estimate was not simulated whole, and it stands in signoff/pending.

## Use

The VCO at the typical corner, printing the frequency, amplitude and power of every band and the buffer swing in band 1 at vtune 0.8 V:

    make vco

The tests of the measurement code and the model fit, the configurations' validation, and the real-number model's self-checking testbench in Icarus on each corner's parameters:

    make test
    make model-test

Draw, extract and merge the blocks, and plot them:

    make extract
    make layout-png

`make signoff` runs the sign-off of every configuration in signoff/, which CI runs on every landing after `make test`, `make model-test` and `make extract`. `make model-params` runs the model bench at the three corners and writes the fitted parameters to model/params/CORNER.svh for the PLL's simulations. The datasheet (doc/datasheet.md) takes its longer runs from make targets outside CI, each of which records its command and commit with its results:

| Target | Runs | Results |
|---|---|---|
| `make tune-sweep` | frequency against vtune at 0.05 V steps in every band at the three corners, and the model at the same points | doc/sweeps.md |
| `make oxide-mismatch` | pair and varactor oxide under 100 mismatch samples at fast process, 100 C and 0 C | doc/sweeps.md |
| `make vtune-max` | gate oxide with vtune from 1.4 V up to 1.98 V and at 0 V | doc/sweeps.md |
| `make plots` | doc/plot_tuning.png, doc/plot_buffer.png and doc/plot_core.png | doc/sweeps.md |
| `make jitter-runs`, `make jitter` | pnoise at the three corners, noise spectra and pushing at the tuning ends, then the jitter budget and doc/plot_phase_noise.png | doc/jitter.md |
| `make loop-runs` | the amplitude loop closed from the supply ramp at the three corners and at fast process, 0 C, and a step of the tank's loss, each over 100 to 120 us | build/loop_runs/results.md, quoted above |
| `make loop-slow-hot` | the first 40 us of power-up at slow process, 1.62 V, 100 C, band 0 | build/loop_slow_hot/results.md, quoted above |
| `make crossings` | the crossings of the specification's ranges outside the three corners, and the tune bench where the bands' ends sit | doc/crossings.md |

doc/crossings.md holds the runs of `make crossings` at commit b446a9f: five crossings on five benches, and the tune bench at twelve crossings where the bands' ends sit. The crossings that bind hardest hold rows: slow process at 1.62 V, 100 C and fast process at 1.98 V, 0 C in the VCO's sign-off, and in signoff/crossings.toml the passives' crossings and the bands' coverage at slow process, 1.62 V, 100 C.

## Tools

The project needs `signoff`, its sign-off command, besides ngspice, Magic, netgen, KLayout (with its Python module for the layout plots), Icarus Verilog, the sky130A kit under `$PDK_ROOT`, Tcl 8.6, make and patch. The datasheet's plots also need gnuplot (Debian's gnuplot-nox), which CI does not use. The last line of a `signoff run` gives the verdict, and only SIGNOFF PASS is signed off. While rows or parts stand in `signoff/pending`, a run ends SIGNOFF OPEN at best.

The time that `.ci/run` takes is under Results.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | the six blocks, the transformer model, the routing between blocks and the top |
| layout/ | Magic Tcl scripts that draw pair, tail, tank, buffer and amp_loop |
| benches/ | ngspice decks, the shared fixture, the phase-noise command and the Tcl measurement code (lib/, post/) |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| model/ | the real-number SystemVerilog model, its testbench and point driver, and the fitted parameters of each corner (params/, written by make model-params) |
| sweeps/ | the configurations of the crossings and of the datasheet's sweeps |
| scripts/ | the finger merge, the parameter copy, the sweeps' summaries, the jitter budget and the plots |
| tests/ | tests of the measurement code, their generated inputs (cases/) and the planted faults (faults/) |
| doc/ | datasheet, jitter budget, sweeps, design review, design failures, crossings and plots |
