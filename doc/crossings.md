# Crossings

The runs below are from commit 4058619, before the losses of the pair and varactors were simulated, the transformer followed its metal and the amplitude loop was added. They were not run again on the present design, whose two binding crossings are sign-off rows.

The three corners of the sign-off pair slow transistors with cold, low supply and high passives, and fast transistors with hot, high supply and low passives. The specification's ranges allow the other pairings too, so the VCO was run once at four more, with `make crossings` (sweeps/crossings.toml). Two crossings bind harder than any corner, and each has rows in the sign-off on the swing bench:

- slow process, 1.62 V and 100 C, where the amplitude is least (rows amplitude_slow_hot and buffer_swing_slow_hot);
- fast process, 1.98 V and 0 C, where the amplitude and the varactor oxide are highest (rows oxide_fast_cold and oxide_fast_cold_mismatch).

The table below holds the other four. Every figure is from one `make crossings` at commit 4058619: pair, tail, tank and buffer simulated from their extractions with merged fingers, gate_bias from its schematic, the transformer from its model and the routing between blocks from wire_route. Swing ran in bands 0 and 3 at vtune 0.2 and 1.4 V and gives the worst over those four points; tune and vco ran at the corner's defaults; startup and cmkick ran in band 3 at vtune 1.4 V. It took 6 min 27 s of wall time on 8 cores.

| Figure | Limit | Slow, 1.98 V, 0 C, passives high | Fast, 1.62 V, 100 C, passives low | Slow, 1.62 V, 0 C, passives low | Fast, 1.98 V, 100 C, passives high |
|---|---|---|---|---|---|
| Amplitude a side, least (swing) | at least 0.40 V (amplitude rows) | 0.500 V | 0.473 V | 0.516 V | 0.451 V |
| Amplitude a side, most (swing) | | 0.562 V | 0.591 V | **0.607 V** | 0.554 V |
| Buffer output, least (swing) | at least 600 mVpp | 1672 mVpp | 1212 mVpp | 1507 mVpp | 1359 mVpp |
| Pair and varactor oxide (swing) | at most 1.98 V | 1.885 V | 1.898 V | 1.932 V | 1.857 V |
| Bank switch oxide (swing) | at most 1.98 V | 1.827 V | 1.496 V | 1.496 V | 1.827 V |
| Buffer oxide (swing) | at most 1.98 V | 1.181 V | 1.105 V | 1.196 V | 1.255 V |
| Pair margin to triode (swing) | at least 0.1 V | 0.501 V | 0.150 V | 0.382 V | 0.261 V |
| Lowest frequency of all bands (tune) | at most 2.35 GHz | 2.189 GHz | 2.294 GHz | 2.314 GHz | 2.176 GHz |
| Highest frequency of all bands (tune) | at least 2.65 GHz | 2.674 GHz | 2.759 GHz | 2.748 GHz | 2.687 GHz |
| Least band overlap (tune) | at least 0 | 74.0 MHz | 130.2 MHz | 109.4 MHz | 91.2 MHz |
| Frequency at vtune 0.8 V, nearest band (vco) | 2.35 to 2.65 GHz | 2.516 GHz | 2.472 GHz | 2.529 GHz | 2.462 GHz |
| Pushing over 1.62 to 1.98 V (vco) | at most 40 MHz/V | 12.2 MHz/V | 12.4 MHz/V | 9.6 MHz/V | 13.6 MHz/V |
| Power (vco) | at most 14 mW at typical | 3.99 mW | 3.04 mW | 3.28 mW | 3.71 mW |
| Start-up to 90% (startup) | at most 150 ns | 9.6 ns | 11.9 ns | 8.5 ns | 14.4 ns |
| Common-mode growth (cmkick) | negative | -858/us | -904/us | -1251/us | -654/us |

Every row of the specification holds at the four crossings, and every amplitude is 0.45 V a side or more, so the miss of the schematic run at commit 082f51b (0.387 V with fast transistors, 1.98 V, 100 C and high passives) is gone. The architecture's window of 0.40 to 0.55 V a side is exceeded at its top: slow transistors at 1.62 V and 0 C with low passives give 0.607 V in band 3 at vtune 0.2 V, where the varactor oxide is 1.28 V. The top of the window stood for the varactor oxide at vtune 1.4 V, which the oxide rows hold directly; the exceedance is listed in signoff/pending.
