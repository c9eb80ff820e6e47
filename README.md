# kowhai-tank

kowhai-tank is a 2.5 GHz differential LC VCO, delivered as hard IP on SKY130, for the clock PLL of a 5 Gb/s serial-link transceiver. The core is an all-PMOS common-source transformer-feedback pair: each drain sits on one end of the transformer primary, whose centre tap is grounded, and each gate on the matching end of the secondary. The drains idle at 0 V and swing about 0.5 V either side of ground. A pfet_01v8 varactor pair and a 2-bit cap_mim_m3_1 bank tune four overlapping bands, and an AC-coupled common-source buffer drives the divider.

This is the first transistor cut. Every block is a hand-written SPICE subcircuit simulated with junction areas and estimated wire loads. Nothing is drawn yet, and the figures below are from schematic netlists.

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

## Pins

Subcircuit `kowhai_vco vdd vss iref vtune b0 b1 out_p out_n` in `cells/kowhai_vco.spice`.

| Pin | Direction | Use |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V, core and buffer |
| vss | ground | substrate and primary centre tap |
| iref | input | 100 uA drawn out of the pin by the reference; the pin sits at 0.43 V at the slow corner, so the reference must sink down to 0.4 V |
| vtune | input | 0.2 to 1.4 V; frequency falls as vtune rises |
| b1, b0 | input | band code at CMOS levels; band 0 is the highest band, band 3 the lowest. After a band change the tail gate filter takes about 0.5 us to settle |
| out_p, out_n | output | buffer outputs, each into a 50 fF divider input |

## Results

All figures are from one `signoff run signoff/kowhai_tank.toml` on schematic netlists with estimated wire loads, at the three corners of the locked limits: typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, 0 C, high R and C) and fast (ff, 1.98 V, 100 C, low R and C). The worst value over each row's grid is given.

| Row | Worst | Limit | Bench | Where |
|---|---|---|---|---|
| Frequency at vtune 0.8 V, band nearest 2.5 GHz | 2.454 GHz (2.454 to 2.519) | 2.35 to 2.65 GHz | vco | typical (band 2) |
| Lowest frequency of all bands | 2.307 GHz | at most 2.35 GHz | tune | fast |
| Highest frequency of all bands | 2.700 GHz | at least 2.65 GHz | tune | slow |
| Least overlap of adjacent bands | 49.8 MHz | at least 0 | tune | slow |
| Start-up to 90% after a 10 mV kick | 14.3 ns | at most 150 ns | startup | slow, band 3, vtune 1.4 V |
| Buffer output | 2561 mVpp | at least 600 mVpp | swing | slow, band 2, vtune 1.4 V |
| Gate oxide, pair and varactors | 1.888 V | at most 1.98 V | swing | fast, band 3, vtune 1.4 V |
| Gate oxide, 10 mismatch samples | 1.863 V | at most 1.98 V | swing | typical, band 0, vtune 1.4 V |
| Pushing over 1.62 to 1.98 V | 6.87 MHz/V | at most 40 MHz/V | vco | fast |
| Core and buffer power | 5.77 mW | at most 14 mW | vco | typical (band 3) |
| Phase noise at 1 MHz, estimate | -117.4 dBc/Hz | at most -108 dBc/Hz | pnoise | fast, band 0 |
| Phase noise at 1 MHz, typical, estimate | -117.7 dBc/Hz | at most -114 dBc/Hz (stretch) | pnoise | typical, band 0 |
| Drain-source and junction peak of the pair | 1.722 V | reported only | swing | every grid point |
| Model against transistors | not built | at most 1% | model | |

The project's own rows in the same run: bank switch oxide 1.869 V (at most 1.98 V), pair saturation margin 0.140 V (at least 0.1 V), common-mode growth after a common-mode kick -479/us (negative), settled common mode after a one-sided kick 0.021 of the differential amplitude (at most 0.1), amplitude after a supply ramp with no kick 0.450 V a side (at least 0.3 V), exactly one open-loop peak between 1.5 and 4.5 GHz in every band, secondary resonance 6.00 GHz (at least 4.5 GHz).

Per band at the typical corner, from the same run (vco at vtune 0.8 V; tune at 0.2 and 1.4 V; pnoise open-loop AC and .noise):

| Band | f at 0.8 V (GHz) | Range over vtune (GHz) | Amplitude a side (V) | Power (mW) | R_diff (kOhm) | Q_L | L_eff a side (nH) | Phase noise at 1 MHz (dBc/Hz) |
|---|---|---|---|---|---|---|---|---|
| 0 | 2.736 | 2.543 to 2.807 | 0.536 | 5.11 | 1.57 | 10.4 | 4.73 | -117.7 |
| 1 | 2.584 | 2.421 to 2.644 | 0.531 | 5.32 | 1.33 | 9.3 | 4.68 | -118.0 |
| 2 | 2.454 | 2.313 to 2.505 | 0.522 | 5.54 | 1.15 | 8.5 | 4.63 | -118.2 |
| 3 | 2.344 | 2.221 to 2.387 | 0.525 | 5.77 | 1.04 | 8.0 | 4.60 | -118.6 |

The phase noise is an estimate, as the specification defines it: loaded Q from open-loop AC at the operating point, the differential drain noise from .noise, and the amplitude from a transient, in Leeson's relation. It leaves out flicker upconversion. It also leaves out low-frequency noise on the tail gate converted through the amplitude. A separate run moved the tail gate by 11 mV at typical, band 1 and vtune 0.8 V, and showed 49 MHz/V. With 18.5 nV/rtHz on the gate at 1 MHz (.noise at typical), that path adds about -124 dBc/Hz. The pair's noise comes from its DC operating point, where gm is above its average over a cycle, so on that count the estimate is pessimistic.

Not yet judged: the drawn and extracted blocks, the model, and the corners outside the three of the locked limits. A swing run outside CI at slow process, 1.62 V and 100 C (`signoff sim signoff/kowhai_tank.toml swing --corner slow --at temp=100`) reached at most 0.28 V a side in band 3 and 0.30 V in band 2 at vtune 1.4 V. That is under the 0.3 V a side that the measures require, so both runs gave no figure. Each open item stands in `signoff/pending`.

## Use

The VCO at the typical corner, printing the frequency, amplitude and power of every band and the buffer swing in band 1 at vtune 0.8 V:

    make vco

The tests:

    make test

`make signoff` runs the whole sign-off, which CI runs on every landing.

## Tools

The project needs `signoff`, its sign-off command, besides ngspice, the sky130A kit under `$PDK_ROOT`, Tcl 8.6, make and patch. The last line of a `signoff run` gives the verdict, and only SIGNOFF PASS is signed off. While rows or parts stand in `signoff/pending`, a run ends SIGNOFF OPEN at best.

One whole `signoff run signoff/kowhai_tank.toml` took 5 min 53 s of wall time on 8 cores (34 min of CPU), and ended SIGNOFF OPEN: the model row and the planted tail fault stand in `signoff/pending`.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | the five blocks, the transformer model, the wire loads and the top |
| benches/ | ngspice decks, the shared fixture and the Tcl measurement code (lib/, post/) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code, their generated inputs (cases/) and the planted faults (faults/) |
| doc/ | design review and design failures |
