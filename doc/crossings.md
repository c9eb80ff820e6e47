# Crossings

The three corners of the sign-off pair slow transistors with cold, low supply and high passives, and fast transistors with hot, high supply and low passives. The specification's ranges allow the other pairings too, so the VCO is run at five more with `make crossings` (sweeps/crossings.toml): four that pair the transistors' and passives' extremes with the other supply and temperature, and the kit's skewed process sf with the passives low. Slow process at 1.62 V, 100 C and fast process at 1.98 V, 0 C hold rows of the VCO's sign-off on the swing bench, and the crossings below that bind hardest hold rows of their own in signoff/crossings.toml:

- slow and sf process at 1.62 V, 0 C with the passives low, where the tank's loss is low and iref high, so the loop works near its least current (rows oxide_passives_low and amplitude_passives_low);
- fast process at 1.98 V, 100 C with the passives high, where the amplitude is least and the bands' top lowest (rows amplitude_passives_high and cover_high_passives_high).

Every figure is from one `make crossings` at commit 55c30df: pair, tail, tank, buffer and amp_loop simulated from their extractions with merged fingers, gate_bias from its schematic, the transformer from its model and the routing between blocks from wire_route. Swing ran in bands 0 and 3 at vtune 0.2 and 1.4 V and gives the worst over those four points; tune and vco ran at the corner's defaults; startup and cmkick ran in band 3 at vtune 1.4 V. It took 15 min 18 s of wall time on 8 cores.

| Figure | Limit | Slow, 1.98 V, 0 C, passives high | Fast, 1.62 V, 100 C, passives low | Slow, 1.62 V, 0 C, passives low | Fast, 1.98 V, 100 C, passives high | sf, 1.62 V, 0 C, passives low |
|---|---|---|---|---|---|---|
| Amplitude a side, least (swing) | 0.40 to 0.55 V (window rows) | 0.458 V | 0.452 V | 0.442 V | 0.427 V | 0.443 V |
| Amplitude a side, most (swing) | 0.40 to 0.55 V (window rows) | 0.479 V | 0.457 V | 0.464 V | 0.445 V | 0.469 V |
| Buffer output, least (swing) | at least 600 mVpp | 1487 mVpp | 1210 mVpp | 1195 mVpp | 1383 mVpp | 1259 mVpp |
| Pair and varactor oxide (swing) | at most 1.98 V | 1.864 V | 1.853 V | 1.854 V | 1.821 V | 1.855 V |
| Bank switch oxide (swing) | at most 1.98 V | 1.825 V | 1.495 V | 1.492 V | 1.828 V | 1.492 V |
| Buffer oxide (swing) | at most 1.98 V | 1.165 V | 1.037 V | 1.114 V | 1.164 V | 1.060 V |
| Pair margin to triode (swing) | at least 0.1 V | 0.614 V | 0.348 V | 0.585 V | 0.415 V | 0.615 V |
| Integrator at regulation (swing) | 0 to 0.9 V (the preset search) | 0.255 to 0.311 | 0.243 to 0.332 | 0.052 to 0.132 | 0.538 to 0.584 | 0.066 to 0.139 |
| Lowest frequency of all bands (tune) | at most 2.35 GHz | 2.174 GHz | 2.260 GHz | 2.284 GHz | 2.148 GHz | 2.286 GHz |
| Highest frequency of all bands (tune) | at least 2.65 GHz | 2.691 GHz | 2.720 GHz | 2.749 GHz | 2.658 GHz | 2.751 GHz |
| Least band overlap (tune) | at least 0 | 104.0 MHz | 140.1 MHz | 144.5 MHz | 100.5 MHz | 133.5 MHz |
| Frequency at vtune 0.8 V, nearest band (vco) | 2.35 to 2.65 GHz | 2.491 GHz | 2.485 GHz | 2.492 GHz | 2.512 GHz | 2.503 GHz |
| Pushing over 1.62 to 1.98 V (vco) | at most 40 MHz/V | 12.7 MHz/V | 11.1 MHz/V | 9.5 MHz/V | 13.2 MHz/V | 9.2 MHz/V |
| Power (vco) | at most 14 mW at typical | 5.40 mW | 4.15 mW | 3.78 mW | 6.20 mW | 3.75 mW |
| Start-up to 90% (startup) | at most 150 ns | 8.6 ns | 12.0 ns | 9.4 ns | 12.6 ns | 9.4 ns |
| Common-mode growth (cmkick) | negative | -1048/us | -626/us | -1000/us | -471/us | -1041/us |

Every row of the specification holds at the five crossings, and the loop holds the amplitude in its window at each. The closest to a limit is the bands' top with fast transistors hot and the passives high, 2.658 GHz against 2.65 GHz. With the passives low the loop regulates with vc at 0.05 to 0.14 V, just above its least current, and holds the varactor oxide at 1.855 V or less.
