# kowhai-tank

kowhai-tank is a 2.5 GHz differential LC VCO, delivered as hard IP on SKY130, for the clock PLL of a 5 Gb/s serial-link transceiver. The core is an all-PMOS common-source transformer-feedback pair: each drain sits on one end of the transformer primary, whose centre tap is grounded, and each gate on the matching end of the secondary. The drains idle at 0 V and swing about 0.5 V either side of ground. A pfet_01v8 varactor pair and a 2-bit cap_mim_m3_1 bank tune four overlapping bands, and an AC-coupled common-source buffer drives the divider.

The datasheet is doc/datasheet.md.

```
            vdd
             |
  iref --> tail (PMOS mirror, RC filter, band-selected fingers) --> ibuf
             | s
        +----+----+
        |  pair   |            gate_bias (res_high_po divider) --> ct
   g_p -+ M1   M2 +- g_n
   d_p -+         +- d_n       transformer: primary d_p..d_n, tap to vss
        +---------+                         secondary g_p..g_n, tap ct
   d_p, d_n -- tank (varactors on vtune, 2-bit MIM bank on b1 b0)
   d_p, d_n -- buffer (MIM coupling, CS stage, bias from ibuf) -- out_p, out_n
```

Pair, tail, tank and buffer are drawn in Magic from the kit's device generators (layout/*.tcl), pass DRC and netgen LVS, and are simulated from their extractions. gate_bias is not drawn and is simulated from its schematic. The transformer is a lumped model (cells/transformer.spice) with Q of 10 on the primary and 7 on the secondary, not a drawn coil. The routing between blocks is held in `wire_route` (cells/wires.spice) as computed wire and poly resistance and capacitance.

## Pins

Subcircuit `kowhai_vco vdd vss iref vtune b0 b1 out_p out_n` in `cells/kowhai_vco.spice`.

| Pin | Direction | Use |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V, core and buffer |
| vss | ground | substrate and primary centre tap |
| iref | input | 100 uA drawn out of the pin by the reference. The pin sits at 0.38 V at the slow corner, so the reference must sink down to 0.35 V |
| vtune | input | 0.2 to 1.4 V. Frequency falls as vtune rises |
| b1, b0 | input | band code at CMOS levels. Band 0 is the highest band, band 3 the lowest |
| out_p, out_n | output | buffer outputs, each into a 50 fF divider input |

The tail gate filter (200 kOhm, 29 pF, a time constant of 5.8 us) takes about 30 us to settle after power-up or a band change. A band-select loop must wait that long a step.

## Results

All figures are from `.ci/run` in a clean clone at commit f0b56db, whose `signoff run signoff/kowhai_tank.toml` simulated pair, tail, tank and buffer from their extractions and gate_bias from its schematic, at the three corners of the locked limits: typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, 0 C, high R and C) and fast (ff, 1.98 V, 100 C, low R and C). The worst value over each row's grid is given. signoff marks every row 'met on the schematic', since gate_bias is not drawn. The circuit figures are the same as in the sign-off run at commit 4058619, since the circuits have not changed.

| Row | Worst | Limit | Bench | Where |
|---|---|---|---|---|
| Frequency at vtune 0.8 V, band nearest 2.5 GHz | 2.453 GHz (2.453 to 2.512) | 2.35 to 2.65 GHz | vco | typical (band 2) |
| Lowest frequency of all bands | 2.297 GHz | at most 2.35 GHz | tune | fast |
| Highest frequency of all bands | 2.668 GHz | at least 2.65 GHz | tune | slow |
| Least overlap of adjacent bands | 76.4 MHz | at least 0 | tune | slow |
| Start-up to 90% after a 10 mV kick | 9.92 ns | at most 150 ns | startup | slow, band 3, vtune 1.4 V |
| Buffer output | 1312 mVpp | at least 600 mVpp | swing | fast, band 0, vtune 1.4 V |
| Gate oxide, pair and varactors | 1.917 V | at most 1.98 V | swing | fast, band 3, vtune 1.4 V |
| Gate oxide, 10 mismatch samples | 1.928 V | at most 1.98 V | swing | fast, band 3, vtune 1.4 V |
| Pushing over 1.62 to 1.98 V | 12.4 MHz/V | at most 40 MHz/V | vco | fast |
| Core and buffer power | 3.58 mW | at most 14 mW | vco | typical (band 3) |
| Phase noise at 1 MHz, estimate | -114.36 dBc/Hz | at most -108 dBc/Hz | pnoise | typical, band 0, vtune 1.4 V |
| Phase noise at 1 MHz, typical, estimate | -114.36 dBc/Hz | at most -114 dBc/Hz (stretch) | pnoise | typical, band 0, vtune 1.4 V |
| Drain-source and junction peak of the pair | 1.783 V | reported only | swing | every grid point |
| Model against transistors | 0.240% | at most 1% | model | typical, band 0, vtune 1.1 V, 1.62 V |

The project's own rows in the same run:

| Row | Worst | Limit | Where |
|---|---|---|---|
| Least amplitude a side, four bands at vtune 0.8 V | 0.539 V | at least 0.40 V | slow |
| Amplitude at slow process, 1.62 V and 100 C, vtune 1.4 V | 0.426 V | at least 0.40 V | band 3 |
| Buffer output at slow process, 1.62 V and 100 C | 1144 mVpp | at least 600 mVpp | band 0 |
| Varactor oxide at fast process, 1.98 V and 0 C | 1.955 V | at most 1.98 V | band 3, vtune 1.4 V |
| Same, 10 mismatch samples | 1.968 V | at most 1.98 V | band 3, vtune 1.4 V |
| Bank switch oxide | 1.835 V | at most 1.98 V | fast, band 3, vtune 0.8 V |
| Buffer oxide | 1.345 V | at most 1.98 V | fast, band 3, vtune 1.4 V |
| Pair margin to triode | 0.180 V | at least 0.1 V | fast, band 3, vtune 0.2 V |
| Same, 10 mismatch samples | 0.158 V | at least 0.1 V | fast, band 3, vtune 0.2 V |
| Start-up, 10 mismatch samples | 10.2 ns | at most 150 ns | slow, band 3, vtune 1.4 V |
| Common-mode growth after a common-mode kick | -769/us | negative | fast, band 3, vtune 1.4 V |
| Same, 10 mismatch samples | -876/us | negative | typical, band 3, vtune 1.4 V |
| Settled common mode after a one-sided kick | 0.053 | at most 0.1 of the differential amplitude | slow, band 3, vtune 0.2 V |
| Same, 10 mismatch samples | 0.049 | at most 0.1 | typical, band 3, vtune 0.2 V |
| Amplitude after a 1 us supply ramp, no kick | 0.547 V | at least 0.3 V | slow |
| Open-loop peaks between 1.5 and 4.5 GHz | exactly 1 | exactly 1 | every band and vtune |
| Secondary resonance | 4.563 GHz | at least 4.5 GHz | slow, band 3, vtune 0.2 V |
| Highest frequency at vtune 0.5 V, the lock range's floor | 2.690 GHz | at least 2.65 GHz | slow, band 0 |
| Least overlap of adjacent bands over vtune 0.5 to 1.4 V | 91.3 MHz | at least 0 | slow |
| Greatest Kvco at vtune 0.5 V | -33 MHz/V | at most 0 | slow, band 3 |

The planted circuit faults are both caught. The secondary wound in phase with the primary (tests/faults/secondary_polarity.patch) fails the amplitude row at 1.8e-14 V. Bank bit 1 built from bit 0's MIM unit in schematic and layout alike (tests/faults/bank_bit1_unit.patch, rebuilt by `make extract` in the copy) moves the band steps that the model fits and fails cover_low at 2.405 GHz at fast. The run ended SIGNOFF PASS for kowhai_tank and for each drawn block. The project's own open items, listed in signoff/pending, are not rows of the run.

The drawn blocks are signed off on their own in the same way (`signoff run signoff/BLOCK.toml`: DRC, LVS, extraction and one row each), all SIGNOFF PASS in the same CI run:

| Block | Row | Worst | Limit | Area |
|---|---|---|---|---|
| pair | differential gm at 0.6 mA a device | 6.63 mS (fast) | at least 6 mS | 948 um2 |
| tail | tail current over half the reference for each finger on | 98.97 to 101.53% (slow, band 0) | 90 to 110% | 25516 um2 |
| tank | capacitance ratio over vtune, bands 0 and 3 | 1.270 (slow, band 3) | at least 1.22 | 3664 um2 |
| buffer | output into 50 fF a side | 992 mVpp (fast) | at least 900 mVpp | 1361 um2 |

Most of the tail's area is its 16 filter capacitors. Plots are in doc/layout_pair.png, doc/layout_tail.png, doc/layout_tank.png and doc/layout_buffer.png, written by `make layout-png`.

### Per band

At the typical corner, from the same run (vco at vtune 0.8 V, tune at 0.2 and 1.4 V, pnoise open-loop AC and .noise at vtune 0.8 V):

| Band | f at 0.8 V (GHz) | Range over vtune (GHz) | Amplitude a side (V) | Power (mW) | R_diff (kOhm) | Q_L | L_eff a side (nH) |
|---|---|---|---|---|---|---|---|
| 0 | 2.657 | 2.483 to 2.722 | 0.571 | 3.16 | 1.36 | 9.5 | 5.18 |
| 1 | 2.551 | 2.397 to 2.607 | 0.590 | 3.36 | 1.28 | 9.2 | 5.08 |
| 2 | 2.453 | 2.314 to 2.504 | 0.570 | 3.39 | 1.20 | 8.9 | 4.99 |
| 3 | 2.370 | 2.245 to 2.416 | 0.585 | 3.58 | 1.13 | 8.7 | 4.93 |

Over the swing grid of the three corners and the two binding crossings the amplitude spans 0.43 to 0.61 V a side, and 0.62 V under mismatch. The four other crossings of the specification's ranges are in doc/crossings.md. The architecture's window of 0.40 to 0.55 V is exceeded at its top, at vtune 0.2 V where the varactor oxide is low, and that stands in signoff/pending.

### Phase noise

The estimate is the power sum of five terms at 1 MHz, each printed by pnoise:

- Leeson's relation with the loaded Q from open-loop AC, the differential drain noise from .noise and the amplitude from a transient;
- the tail gate (gt), the reference input and the centre tap (ct), each as the node's noise density from .noise times the frequency's sensitivity to that node, measured by two short transients that step it;
- the tail devices' own drain noise on s times the frequency's sensitivity to the tail current.

It leaves out flicker upconversion. At typical, band 0:

| Term (dBc/Hz) | vtune 0.2 V | vtune 0.8 V | vtune 1.4 V |
|---|---|---|---|
| Leeson | -117.6 | -118.0 | -117.8 |
| Tail gate | -130.2 | -137.6 | -120.8 |
| Reference input | -139.3 | -146.7 | -129.9 |
| Centre tap | -128.5 | -128.4 | -129.2 |
| Tail drain noise | -131.5 | -134.9 | -120.2 |
| Sum | -116.8 | -117.4 | -114.4 |

At vtune 1.4 V the frequency moves by -845 MHz/V of tail gate voltage. The tail current sets the amplitude, and the amplitude the varactors' mean capacitance, which is most sensitive at the tuning ends. The tail gate carries 1.5 nV/rtHz at 1 MHz behind its 27 kHz filter. The Leeson term and the two tail terms set the worst point, which meets the -114 dBc/Hz stretch by 0.36 dB. Over all 36 points the estimate lies between -118.8 and -114.4 dBc/Hz.

### Model

model/kowhai_vco.sv is a real-number SystemVerilog model of the VCO for the PLL's simulations. In band b it runs at

    f = F0[b] + K1[b] u + K2[b] u^2 + K3[b] u^3 + KP (vdd - 1.8),   u = vtune - 0.8 V

and gives out_p and out_n as edges at that frequency and the frequency as a real. vtune outside 0.2 to 1.4 V, vdd outside 1.62 to 1.98 V, or an X or Z on enable, b1 or b0 gives a message and X outputs. vtune below 0.5 V gives a warning, once an excursion, since the tuning curve can rise with vtune there.

The model bench (benches/model.tcl) simulates the transistors at each corner at vtune 0.2, 0.35, 0.8 and 1.4 V in every band, and at 1.62 and 1.98 V in the band nearest 2.5 GHz at vtune 0.8 V, and fits the cubic and KP. It then runs the model in Icarus at vtune 0.5 and 1.1 V in every band and at one supply point two bands away, and compares with transistor runs there. A quadratic through three points missed the model row by 0.08% (see doc/failures.md). `make model-params` writes each corner's fit to model/params/CORNER.svh.

| Corner | Worst check | Where | Lock range top | Least overlap over 0.5 to 1.4 V | Greatest Kvco at 0.5 V |
|---|---|---|---|---|---|
| typical | 0.240% | band 0, vtune 1.1 V, 1.62 V | 2.726 GHz | 105.0 MHz | -74 MHz/V |
| slow | 0.234% | band 2, vtune 1.1 V | 2.690 GHz | 91.3 MHz | -33 MHz/V |
| fast | 0.169% | band 0, vtune 1.1 V, 1.62 V | 2.732 GHz | 105.1 MHz | -140 MHz/V |

These are from the CI run at f0b56db, and `make model-params` at commit 7c55115 gave the same. The last three columns are the project's rows lock_high, lock_overlap and lock_kvco. Below about 0.42 V the tuning curve rises with vtune (0.36 V at typical, 0.42 V at slow, 0.22 V at fast), so the datasheet holds vtune between 0.5 and 1.4 V while the loop runs, and the rows check that the bands still cover the window there. Kvco at the floor is the slope between runs at 0.45 and 0.5 V.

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
| `make jitter-runs`, `make jitter` | pnoise at the three corners, noise spectra and pushing at the tuning ends, then the jitter budget and doc/plot_phase_noise.png | doc/jitter.md | `make crossings` runs the crossings outside the three corners once, for doc/crossings.md.

## Tools

The project needs `signoff`, its sign-off command, besides ngspice, Magic, netgen, KLayout (with its Python module for the layout plots), Icarus Verilog, the sky130A kit under `$PDK_ROOT`, Tcl 8.6, make and patch. The datasheet's plots also need gnuplot (Debian's gnuplot-nox), which CI does not use. The last line of a `signoff run` gives the verdict, and only SIGNOFF PASS is signed off. While rows or parts stand in `signoff/pending`, a run ends SIGNOFF OPEN at best.

The whole `.ci/run` of commit f0b56db in a clean clone took 12 min 53 s of wall time on 8 cores and 80.8 min of CPU (`/usr/bin/time`), of which the faults took 72 s of wall time. The sign-off run of commit 4058619, before the model bench and the second fault, took 9 min 49 s and 57.2 min of CPU. The extracted netlists are simulated with their parallel fingers merged into one instance with m and mult (scripts/merge_fingers.tcl), one ngspice thread a run. By the runs' file times, the swing grid took about 16 min of CPU, the supply ramps 16 min (the longest single run, 5.5 min, since the tail gate filter must settle first), pnoise 12 min and the kick runs 8 min. One extracted kick run (`signoff sim signoff/kowhai_tank.toml startup --corner typical --at band=3 --at vtune=1.4 -j 1`) took 18.4 s of wall time and 18.7 s of CPU. The model bench runs 27 transistor points and one Icarus run a corner. `make model-params` at commit 7c55115, the model bench at the three corners with -j 3, took 3 min 26 s of wall time and 9.7 min of CPU (`time`), about 3.2 min of CPU a corner.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | the five blocks, the transformer model, the routing between blocks and the top |
| layout/ | Magic Tcl scripts that draw pair, tail, tank and buffer |
| benches/ | ngspice decks, the shared fixture, the phase-noise command and the Tcl measurement code (lib/, post/) |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| model/ | the real-number SystemVerilog model, its testbench and point driver, and the fitted parameters of each corner (params/, written by make model-params) |
| sweeps/ | the configurations of the crossings and of the datasheet's sweeps |
| scripts/ | the finger merge, the parameter copy, the sweeps' summaries, the jitter budget and the plots |
| tests/ | tests of the measurement code, their generated inputs (cases/) and the planted faults (faults/) |
| doc/ | datasheet, jitter budget, sweeps, design review, design failures, crossings and plots |
