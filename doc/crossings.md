# Crossings

The three corners of the sign-off pair slow transistors with cold, low supply and high passives, and fast transistors with hot, high supply and low passives. The specification's ranges allow the other pairings too, so the VCO is run at five more with `make crossings` (sweeps/crossings.toml): four that pair the transistors' and passives' extremes with the other supply and temperature, and the kit's skewed process sf with the passives low. Slow process at 1.62 V, 100 C and fast process at 1.98 V, 0 C hold rows of the VCO's sign-off on the swing bench, and the crossings below that bind hardest hold rows of their own in signoff/crossings.toml:

- slow and sf process at 1.62 V, 0 C with the passives low, where the tank's loss is low and iref high, so the loop works near its least current (rows oxide_passives_low and amplitude_passives_low);
- fast process at 1.98 V, 100 C with the passives high, where the amplitude is least (rows amplitude_passives_high and cover_high_passives_high);
- slow process at 1.62 V, 100 C with the passives high, the sign-off's slow corner run hot, where the bands' top is lowest of the slow process (rows cover_high_slow_hot, cover_overlap_slow_hot and cover_low_slow_hot).

Every figure is from the commands of `make crossings` at commit b446a9f, run after its extraction at 4 cores: pair, tail, tank, buffer and amp_loop simulated from their extractions with merged fingers, gate_bias from its schematic, the transformer from its model and the routing between blocks from wire_route. Swing ran in bands 0 and 3 at vtune 0.2 and 1.4 V and gives the worst over those four points; tune and vco ran at the corner's defaults; startup and cmkick ran in band 3 at vtune 1.4 V. With the coverage runs below they took 21 min 24 s of wall time and 50 min of CPU, beside other runs.

| Figure | Limit | Slow, 1.98 V, 0 C, passives high | Fast, 1.62 V, 100 C, passives low | Slow, 1.62 V, 0 C, passives low | Fast, 1.98 V, 100 C, passives high | sf, 1.62 V, 0 C, passives low |
|---|---|---|---|---|---|---|
| Amplitude a side, least (swing) | 0.40 to 0.55 V (window rows) | 0.457 V | 0.452 V | 0.442 V | 0.425 V | 0.443 V |
| Amplitude a side, most (swing) | 0.40 to 0.55 V (window rows) | 0.480 V | 0.457 V | 0.464 V | 0.446 V | 0.469 V |
| Buffer output, least (swing) | at least 600 mVpp | 1480 mVpp | 1207 mVpp | 1192 mVpp | 1377 mVpp | 1255 mVpp |
| Pair and varactor oxide (swing) | at most 1.98 V | 1.864 V | 1.853 V | 1.854 V | 1.819 V | 1.855 V |
| Bank switch oxide (swing) | at most 1.98 V | 1.825 V | 1.495 V | 1.492 V | 1.829 V | 1.492 V |
| Buffer oxide (swing) | at most 1.98 V | 1.165 V | 1.037 V | 1.114 V | 1.165 V | 1.060 V |
| Pair margin to triode (swing) | at least 0.1 V | 0.614 V | 0.347 V | 0.585 V | 0.413 V | 0.615 V |
| Integrator at regulation (swing) | 0 to 0.9 V (the preset search) | 0.254 to 0.311 | 0.242 to 0.332 | 0.052 to 0.133 | 0.536 to 0.582 | 0.065 to 0.140 |
| Lowest frequency of all bands (tune) | at most 2.35 GHz | 2.181 GHz | 2.266 GHz | 2.291 GHz | 2.155 GHz | 2.293 GHz |
| Highest frequency of all bands (tune) | at least 2.65 GHz | 2.704 GHz | 2.730 GHz | 2.759 GHz | 2.671 GHz | 2.761 GHz |
| Least band overlap (tune) | at least 0 | 105.0 MHz | 141.2 MHz | 145.6 MHz | 101.5 MHz | 134.4 MHz |
| Frequency at vtune 0.8 V, nearest band (vco) | 2.35 to 2.65 GHz | 2.501 GHz | 2.493 GHz | 2.500 GHz | 2.523 GHz | 2.512 GHz |
| Pushing over 1.62 to 1.98 V (vco) | at most 40 MHz/V | 12.9 MHz/V | 11.2 MHz/V | 9.6 MHz/V | 13.4 MHz/V | 9.3 MHz/V |
| Power (vco) | at most 14 mW at typical | 5.39 mW | 4.15 mW | 3.78 mW | 6.16 mW | 3.75 mW |
| Start-up to 90% (startup) | at most 150 ns | 8.5 ns | 11.9 ns | 9.4 ns | 12.6 ns | 9.4 ns |
| Common-mode growth (cmkick) | negative | -1099/us | -632/us | -1022/us | -474/us | -1032/us |

Every row of the specification holds at the five crossings, and the loop holds the amplitude in its window at each. The closest to a limit is the bands' top with fast transistors hot and the passives high, 2.671 GHz against 2.65 GHz. With the passives low the loop regulates with vc at 0.05 to 0.14 V, just above its least current, and holds the varactor oxide at 1.855 V or less.

## Coverage

The bands' top is lowest at 100 C with the capacitance high and their bottom highest at 0 C with it low, for every process. `make crossings` also runs the tune bench alone at twelve such crossings, each at its corner's defaults, and the table below is from those commands at commit b446a9f, at 4 cores. Every band's range is from vtune 0.2 to 1.4 V.

| Crossing (corner of sweeps/crossings.toml) | Lowest frequency | Highest frequency | Least overlap |
|---|---|---|---|
| ss, 1.62 V, 100 C, passives high (top_ss_1v62) | 2.1525 GHz | 2.6585 GHz | 105.5 MHz |
| ss, 1.98 V, 100 C, passives high (top_ss_1v98) | 2.1548 GHz | 2.6647 GHz | 105.1 MHz |
| ss, 1.62 V, 100 C, resistors low, capacitors high (top_ss_1v62_res_low) | 2.1707 GHz | 2.6819 GHz | 105.1 MHz |
| tt, 1.62 V, 100 C, passives high (top_tt_1v62) | 2.1522 GHz | 2.6616 GHz | 104.6 MHz |
| ff, 1.62 V, 100 C, passives high (top_ff_1v62) | 2.1534 GHz | 2.6649 GHz | 101.3 MHz |
| fs, 1.62 V, 100 C, passives high (top_fs_1v62) | 2.1518 GHz | 2.6548 GHz | 107.1 MHz |
| fs, 1.98 V, 100 C, passives high (top_fs_1v98) | 2.1535 GHz | 2.6610 GHz | 107.3 MHz |
| ff, 1.62 V, 0 C, passives low (bottom_ff_1v62) | 2.2918 GHz | 2.7752 GHz | 149.0 MHz |
| ff, 1.98 V, 0 C, passives low (bottom_ff_1v98) | 2.2943 GHz | 2.7807 GHz | 148.9 MHz |
| ff, 1.98 V, 0 C, resistors high, capacitors low (bottom_ff_1v98_res_high) | 2.2791 GHz | 2.7649 GHz | 150.8 MHz |
| sf, 1.98 V, 0 C, passives low (bottom_sf_1v98) | 2.2951 GHz | 2.7669 GHz | 134.5 MHz |
| fs, 1.98 V, 0 C, passives low (bottom_fs_1v98) | 2.2932 GHz | 2.7765 GHz | 156.8 MHz |

The top is 2.6548 GHz or more at every one and the bottom 2.2951 GHz or less, so the bands cover 2.35 to 2.65 GHz at each. The lowest top is at fs process, 1.62 V, 100 C, 4.8 MHz above 2.65 GHz.
