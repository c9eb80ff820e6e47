# kowhai-tank datasheet

kowhai-tank is a 2.5 GHz differential LC VCO, delivered as hard IP on SKY130 (sky130A), for the clock PLL of a 5 Gb/s serial-link transceiver. Four overlapping bands cover 2.35 to 2.65 GHz at every corner, tuned by a single vtune input. The core is an all-PMOS common-source pair with transformer feedback, so the tank idles at 0 V and swings about 0.5 V either side of ground. A PMOS tail with an RC-filtered mirror sets the current, pfet_01v8 varactors and a 2-bit MIM bank tune the tank, and an AC-coupled common-source buffer drives the divider.

```
            vdd
             |
  iref --> tail (PMOS mirror, 200 kOhm / 29 pF filter, band-selected fingers) --> ibuf
             | s
        +----+----+
        |  pair   |            gate_bias (res_high_po divider, 0.16 vdd) --> ct
   g_p -+ M1   M2 +- g_n
   d_p -+         +- d_n       transformer: primary d_p..d_n, tap to vss
        +---------+                         secondary g_p..g_n, tap ct
   d_p, d_n -- tank (varactors on vtune, 2-bit MIM bank on b1 b0)
   d_p, d_n -- buffer (MIM coupling, CS stage, bias from ibuf) -- out_p, out_n
```

The transformer is a lumped model with k of 0.6 and Q of 10 on the primary and 7 on the secondary at 2.5 GHz. It is not drawn. Pair, tail, tank and buffer are drawn and every figure below comes from their extracted netlists unless it says otherwise. gate_bias is simulated from its schematic.

## Pins

Subcircuit `kowhai_vco vdd vss iref vtune b0 b1 out_p out_n` (cells/kowhai_vco.spice).

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | core and buffer supply |
| vss | ground | substrate and primary centre tap |
| iref | input | reference current, 100 uA drawn out of the pin. The pin sits at 0.38 V at the slow corner, so the reference must sink down to 0.35 V |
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
| Load on out_p, out_n | | 50 | | fF |

The tail gate filter (200 kOhm and 29 pF, 5.8 us) takes about 30 us to settle after power-up or a band change. A band-select loop must wait that long a step.

## Tuning

Frequency falls as vtune rises over the lock range of 0.5 to 1.4 V. Below a peak near the bottom of the specified range it rises instead, because the varactor gate swings towards accumulation on its positive half-cycles. The peak lies at 0.36 V (typical), 0.42 V (slow) and 0.22 V (fast) in every band. A loop that pulls vtune below the peak inverts its own feedback and drives vtune on to the low rail, so the PLL must:

- preset vtune to about 0.8 V before the loop closes;
- hold vtune between 0.5 and 1.4 V whenever the loop runs, with a clamp at 1.40 V (see the absolute maximum ratings);
- choose the band whose lock point lies nearest the middle of the range.

Over 0.5 to 1.4 V the bands cover 2.35 to 2.65 GHz at every corner with overlap to spare.

| Corner | Range over 0.5 to 1.4 V (GHz) | Least overlap (MHz) | Kvco at 0.5 V (MHz/V) | Kvco at 1.4 V (MHz/V) | Steepest Kvco (MHz/V) |
|---|---|---|---|---|---|
| typical | 2.245 to 2.726 | 105.0 | -103 to -148 | -129 to -167 | -340 |
| slow | 2.185 to 2.690 | 91.3 | -64 to -98 | -142 to -201 | -342 |
| fast | 2.297 to 2.732 | 105.1 | -160 to -225 | -87 to -105 | -319 |

Kvco is the slope between the 0.05 V points next to each end, over the four bands (band 3 the flattest, band 0 the steepest). The loop must be stable for Kvco from -64 to -342 MHz/V. These figures come from `make tune-sweep` on the extracted blocks at commit 7b866a5, with the sweep's own files not yet committed (doc/sweeps.md). The sign-off holds the lock range's top, the bands' overlap over it and the sign of Kvco at its floor (rows lock_high, lock_overlap and lock_kvco).

![Frequency against vtune](plot_tuning.png)

## Absolute maximum ratings

| Parameter | Min | Max | Unit | Set by |
|---|---|---|---|---|
| Supply vdd | 0 | 1.98 | V | gate oxide of the pair and varactors at the top of the swing |
| vtune | 0 | 1.40 | V | varactor oxide at fast process, 1.98 V and 0 C, band 3 |
| b1, b0 | 0 | vdd | V | inverter inputs |
| Temperature, operating | 0 | 100 | C | specification |

No gate oxide may see more than 1.98 V. The varactor oxide is vtune plus the tank's swing below ground, so it rises by 1 V for each volt of vtune. At fast process, 1.98 V and 0 C it reaches 1.98 V at vtune 1.425 V in band 3 and 1.467 V in band 0, and 2.53 V at vtune 1.98 V (`make vtune-max` at commit 35cf8bb). The highest safe vtune is therefore 1.40 V, the top of the operating range, with no margin. A charge pump can drive vtune to either rail while the loop acquires, so the PLL must clamp vtune at 1.40 V. At vtune 0 V the largest oxide is the bank switches' 1.834 V, and the varactors see 0.70 V.

## Results

The figures below are from the sign-off in CI at commit f0b56db (`.ci/run` in a clean clone, whose `signoff run signoff/kowhai_tank.toml` ended SIGNOFF PASS) at the three corners of the locked limits: typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, 0 C, high R and C) and fast (ff, 1.98 V, 100 C, low R and C). Pair, tail, tank and buffer are simulated from their extracted netlists and gate_bias from its schematic, so signoff marks the rows 'met on the schematic'. The figures are the same as in the sign-off run at commit 4058619, since the circuits have not changed, and the model bench's figures are the same as in `make model-params` at commit 7c55115. The worst value over each row's grid is given.

| Parameter | Worst | Limit | Bench | Corner and point |
|---|---|---|---|---|
| Frequency at vtune 0.8 V, band nearest 2.5 GHz | 2.453 GHz (2.453 to 2.512) | 2.35 to 2.65 GHz | vco | typical, band 2 |
| Lowest frequency of all bands | 2.297 GHz | at most 2.35 GHz | tune | fast, band 3, vtune 1.4 V |
| Highest frequency of all bands | 2.668 GHz | at least 2.65 GHz | tune | slow, band 0, vtune 0.2 V |
| Least overlap of adjacent bands | 76.4 MHz | at least 0 | tune | slow |
| Highest frequency at vtune 0.5 V | 2.690 GHz | at least 2.65 GHz | model | slow, band 0 |
| Least overlap over vtune 0.5 to 1.4 V | 91.3 MHz | at least 0 | model | slow |
| Greatest Kvco at vtune 0.5 V | -33 MHz/V | at most 0 | model | slow, band 3 |
| Start-up to 90% after a 10 mV kick | 9.92 ns | at most 150 ns | startup | slow, band 3, vtune 1.4 V |
| Buffer output | 1312 mVpp | at least 600 mVpp | swing | fast, band 0, vtune 1.4 V |
| Gate oxide, pair and varactors | 1.917 V | at most 1.98 V | swing | fast, band 3, vtune 1.4 V |
| Gate oxide, 10 mismatch samples | 1.928 V | at most 1.98 V | swing | fast, band 3, vtune 1.4 V |
| Pushing over 1.62 to 1.98 V | 12.4 MHz/V | at most 40 MHz/V | vco | fast, band 2, vtune 0.8 V |
| Core and buffer power | 3.58 mW | at most 14 mW | vco | typical, band 3 |
| Phase noise at 1 MHz, estimate | -114.36 dBc/Hz | at most -108 dBc/Hz | pnoise | typical, band 0, vtune 1.4 V |
| Phase noise at 1 MHz, typical, estimate (stretch) | -114.36 dBc/Hz | at most -114 dBc/Hz | pnoise | typical, band 0, vtune 1.4 V |
| Model against transistors | 0.240% | at most 1% | model | typical, band 0, vtune 1.1 V, 1.62 V |

The greatest Kvco at 0.5 V is the slope between runs at 0.45 and 0.5 V. The project's own rows, among them the amplitude, the oxide at fast process and 0 C, the pair's margin to triode and the common-mode stability, are in the README with the same run.

Pushing was also measured at the tuning ends (`make pushing-ends` at commit 35cf8bb). It is largest in band 0 and at vtune 1.4 V:

| Corner | vtune 0.2 V | vtune 0.8 V | vtune 1.4 V |
|---|---|---|---|
| typical | 14.1 | 15.6 | 17.7 |
| slow | 15.3 | 15.6 | 17.6 |
| fast | 13.9 | 17.4 | 15.8 |

Pushing is in MHz/V, the largest of the four bands, and positive everywhere.

### Per band

At the typical corner, from the same sign-off run (vco at vtune 0.8 V, tune at 0.2 and 1.4 V, pnoise open-loop AC at vtune 0.8 V):

| Band | b1 b0 | f at 0.8 V (GHz) | Range over vtune 0.2 to 1.4 V (GHz) | Amplitude a side (V) | Power (mW) | R_diff (kOhm) | Q_L |
|---|---|---|---|---|---|---|---|
| 0 | 00 | 2.657 | 2.483 to 2.722 | 0.571 | 3.16 | 1.36 | 9.5 |
| 1 | 01 | 2.551 | 2.397 to 2.607 | 0.590 | 3.36 | 1.28 | 9.2 |
| 2 | 10 | 2.453 | 2.314 to 2.504 | 0.570 | 3.39 | 1.20 | 8.9 |
| 3 | 11 | 2.370 | 2.245 to 2.416 | 0.585 | 3.58 | 1.13 | 8.7 |

### Buffer output

At typical, band 1 and vtune 0.8 V (buffer_wave bench of the datasheet's sweeps, not a sign-off row), each output gives about 1.1 Vpp into its 50 fF load about a 1.0 V common mode, and 1.9 Vpp differential (`make plots` at commit 35cf8bb).

![Buffer output](plot_buffer.png)

### Mismatch

The sign-off runs ten fixed-seed mismatch samples where matching matters. A longer run of 100 samples at fast process, 1.98 V and band 3, vtune 1.4 V (`make oxide-mismatch` at commit d3b9577) gives:

| Temperature | Varactor oxide, worst | Mean | Sigma | Samples over 1.98 V |
|---|---|---|---|---|
| 100 C | 1.945 V | 1.916 V | 11.4 mV | 0 of 100 |
| 0 C | 1.988 V | 1.954 V | 13.0 mV | 5 of 100 |

At 0 C, 5% of parts would put up to 8 mV more than 1.98 V on the varactor oxide at the top of the tuning range. This misses the oxide limit and stands open.

## Model

model/kowhai_vco.sv is a real-number SystemVerilog model for the PLL's simulations. In band b,

    f = F0[b] + K1[b] u + K2[b] u^2 + K3[b] u^3 + KP (vdd - 1.8),   u = vtune - 0.8 V

Its ports are enable, b1 and b0, vtune and vdd as reals, out_p and out_n as edges at f, and freq as a real in Hz. Outside vtune 0.2 to 1.4 V or vdd 1.62 to 1.98 V, or with an X or Z on enable, b1 or b0, it prints a message and drives X on the edges and NaN on freq. Below vtune 0.5 V it prints one warning for each excursion and runs on. Start-up and bias settling are not modelled.

The parameters of each corner are fitted by the model bench to transistor runs at vtune 0.2, 0.35, 0.8 and 1.4 V in every band, and at 1.62 and 1.98 V in the band nearest 2.5 GHz at vtune 0.8 V. `make model-params` writes them to model/params/CORNER.svh, which the model includes through the KOWHAI_VCO_PARAMS define. From `make model-params` at commit 7c55115:

| Parameter | Band | Typical | Slow | Fast |
|---|---|---|---|---|
| F0 (GHz) | 0 | 2.6572 | 2.6347 | 2.6473 |
| | 1 | 2.5508 | 2.5141 | 2.5585 |
| | 2 | 2.4529 | 2.4057 | 2.4738 |
| | 3 | 2.3704 | 2.3147 | 2.4026 |
| K1 (MHz/V) | 0 | -294.5 | -269.5 | -307.7 |
| | 1 | -256.5 | -233.4 | -270.3 |
| | 2 | -232.5 | -208.0 | -248.2 |
| | 3 | -207.0 | -184.5 | -222.0 |
| K2 (MHz/V^2) | 0 | -151.4 | -202.2 | -38.6 |
| | 1 | -134.5 | -176.6 | -39.6 |
| | 2 | -122.2 | -160.5 | -35.6 |
| | 3 | -110.2 | -142.9 | -35.7 |
| K3 (MHz/V^3) | 0 | 263.8 | 246.6 | 259.9 |
| | 1 | 226.0 | 210.9 | 221.6 |
| | 2 | 204.2 | 183.6 | 205.0 |
| | 3 | 179.6 | 161.5 | 179.0 |
| KP (MHz/V) | all | 9.89 | 12.15 | 12.38 |

F0 is referred to 1.8 V through KP, so at the slow corner's 1.62 V the frequency at vtune 0.8 V is F0 less 2.2 MHz.

The bench checks the model in Icarus against transistor runs at vtune 0.5 and 1.1 V in every band and at one supply point. The worst error is 0.240% at typical (band 0, vtune 1.1 V, 1.62 V), 0.234% at slow (band 2, vtune 1.1 V) and 0.169% at fast (band 0, vtune 1.1 V, 1.62 V). Over the 0.05 V sweep it stays within 0.27% everywhere and places the peak within 13 mV of the transistors'. Its Kvco between 1.35 and 1.40 V is 21 to 35% steeper than the transistors' at typical and slow and about 10% shallower at fast, so a loop simulated with it sees that error in gain at the top of the range.

## Phase noise and jitter

ngspice has no periodic noise analysis, so the phase noise is an estimate. It is the power sum of Leeson's relation (loaded Q from open-loop AC, the drain noise from .noise and the amplitude from a transient) and four bias-node terms, each a node's noise density from .noise times the frequency's sensitivity to that node. At the worst point, typical, band 0, vtune 1.4 V, it gives -114.36 dBc/Hz at 1 MHz (pnoise in the CI run at commit f0b56db). The estimate omits flicker upconversion, which the jitter budget sizes separately.

![Phase noise against offset](plot_phase_noise.png)

Outside the PLL's bandwidth the VCO's phase noise sets the jitter. The budget in doc/jitter.md integrates each term from the bandwidth to 2.5 GHz, the Nyquist frequency of 5 Gb/s, with the supply's noise through the pushing of each point for a supply of 30 nV/rtHz. At the worst of the 36 points (slow, band 0, vtune 1.4 V, 2.451 GHz) it comes to the figures below. They were written by `make jitter` at commit 35cf8bb from pnoise runs at commit 5083de6, noise spectra at d3b9577 and `make pushing-ends` at 35cf8bb, all on the extracted blocks.

| Term | L at 1 MHz (dBc/Hz) | Jitter from 1 MHz (fs rms) |
|---|---|---|
| Leeson | -118.0 | 115 |
| Leeson floor beyond f_osc / (2 QL) | -160.7 | 42 |
| Tail gate | -121.3 | 78 |
| Reference input | -130.3 | 22 |
| Centre tap | -126.9 | 41 |
| Tail drain noise | -119.8 | 88 |
| Pair common mode | -145.5 | 5 |
| Supply through pushing | -128.5 | 34 |
| Flicker upconversion, within the terms above | -124.0 | 41 |
| Total | -114.2 | 179 |

The budget assumes a PLL bandwidth of 1 MHz, and gives 129 fs from 2 MHz and 87 fs from 5 MHz. The flicker parts, read from .noise spectra at the same operating points, put the 1/f^3 corner near 123 kHz, and they raise the total from 175 to 179 fs.

The link's architecture gives the VCO a random-jitter share of 1 ps rms, 0.005 UI at 5 Gb/s. The budget's 179 fs (0.0009 UI) meets it with a factor of 5.6. For comparison, the PCI Express Base Specification, section 4.3.7, Refclk Specifications for 5.0 GT/s, is quoted by secondary sources as allowing 3.1 ps rms of reference-clock jitter with a common clock, over 1.5 MHz to Nyquist. That figure was not read in the specification itself, and it bounds the reference clock, not the PLL's VCO. Over the same band the VCO adds 147 fs. The budget's runs, commits and assumptions are in doc/jitter.md.

## Layout

Pair, tail, tank and buffer are drawn in Magic from the kit's device generators (layout/*.tcl), with zero DRC errors and an LVS match in each block's own sign-off in the CI run at commit f0b56db. The blocks are not yet assembled into one cell, and the transformer is not drawn.

| Block | Area (um2) | Row of the block's own sign-off | Worst |
|---|---|---|---|
| pair | 948 | differential gm at 0.6 mA a device, at least 6 mS | 6.63 mS (fast) |
| tail | 25516 | tail current per finger, 90 to 110% | 98.97 to 101.53% (slow) |
| tank | 3664 | capacitance ratio over vtune, at least 1.22 | 1.270 (slow, band 3) |
| buffer | 1361 | output into 50 fF a side, at least 900 mVpp | 992 mVpp (fast) |

Most of the tail's area is its sixteen 30 um filter capacitors. The drawn pair and tank, side by side:

![Pair and tank](plot_core.png)

## Open items

The following are not met or not covered, and stand in signoff/pending:

- the varactor oxide under 100 mismatch samples at fast process, 1.98 V and 0 C (above);
- vtune has no margin above 1.40 V, and the PLL must clamp it there;
- Kvco is positive below the peak of the tuning curve, inside the specified vtune range;
- the amplitude exceeds the architecture's 0.40 to 0.55 V window at its top, up to 0.62 V a side under mismatch;
- no row covers a band change while running or a fast supply step.
