Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked concrete cases by hand and found the nine faults below. A second reading of the plan added the case on inter-block wiring. Each row names the fix taken and the run that covers it, with the present result from the schematic sign-off run (``signoff run signoff/kowhai_tank.toml``, schematic netlists with estimated wire loads, typical, slow and fast corners).

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and present result
   * - 1
     - The operating point took the secondary as a short. With the gates on it the primary shows more inductance and Q, so the planned tail current would drive 0.8 V a side and more than 2.1 V onto the varactor at vtune 1.4 V.
     - high
     - R_diff and L_eff come from the open-loop AC bench, and the tail was sized after it.
     - pnoise prints rdiff_ohm, ql and leff_nh in every band. At typical, R_diff is 1.04 to 1.57 kOhm, Q_L 8.0 to 10.4 and L_eff 4.60 to 4.73 nH from band 3 to band 0. The oxide row at the fast corner and vtune 1.4 V is met at 1.888 V.
   * - 2
     - A secondary that resonates with the gate load near the band leaves no oscillation in 2.35 to 2.65 GHz, or swings L_eff and Q by 2 to 1 across the bands.
     - high
     - Secondary half 2.45 nH on 0.26 pF of gate load. The secondary resonates near 6 GHz.
     - Rows single_peak (exactly one open-loop peak in 1.5 to 4.5 GHz, every band and corner) and secondary_resonance (4.5 GHz or more). Met: one peak in every band at every corner, and the secondary at 6.00 GHz or more.
   * - 3
     - The conducting pair device leaves saturation at its drain peak when v_d (1 + n) exceeds V_ct + abs(Vth), which binds at the fast corner.
     - high
     - n near 0.5, V_ct at 0.16 vdd, amplitude held near 0.5 V.
     - Row pair_saturation, v(g) - v(d) + abs(Vth) of at least 0.1 V over the swing grid at every corner. Met: 0.140 V at the fast corner, band 3, vtune 0.8 V.
   * - 4
     - Bank switches biased off at vdd see 2.2 to 2.4 V gate to drain.
     - high
     - Off-state nodes at 1.0 V and on-state nodes at 0.15 V through a res_high_po divider.
     - Row switch_oxide, 1.98 V or less over the swing grid at every corner. Met: 1.869 V at the fast corner, band 3, vtune 0.8 V.
   * - 5
     - One tail current cannot hold the amplitude window over 2.2 to 2.8 GHz.
     - high
     - The band bits add tail fingers (16, 19, 22 and 25 fingers for bands 0 to 3).
     - swing prints amp_v over its grid at every corner, vco prints power in every band. The amplitude stays within 0.40 to 0.57 V a side over the grid at the three corners. Power in the worst band is 5.77 mW at typical.
   * - 6
     - Benches could pass a circuit that does not oscillate.
     - high
     - A figure is printed only from at least 50 cycles of 0.6 V differential peak or more, each within 3% of the ten before it. t90 is measured against at least 0.3 V a side.
     - The measurement tests reject a decaying sinusoid, a signal under 0.6 V and a record of 40 settled cycles. The planted tail fault (tenth-width tail fingers) stops the oscillation, and vco then gives no figure. The tests pass. The planted fault gives no vco figure (not oscillating), which signoff counts as an error and not as a catch. It stands in signoff/pending with a reason that starts with 'tool:'.
   * - 7
     - A differential kick on a symmetric deck seeds no common mode, and each half-circuit regenerates by itself.
     - medium
     - No capacitor on s. The centre tap has no low-impedance path at RF (the gate-bias filter sits behind 20 kOhm), and the fixed tank capacitance is split to vss.
     - Rows cm_decay (growth rate after a common-mode kick, negative), cm_one_sided (settled common mode under 0.1 of the differential amplitude after a one-sided kick) and ramp_start (oscillation after a 1 us supply ramp), bands 0 and 3 at every corner. Met: -479/us or faster, 0.021 of the differential amplitude at most, and 0.450 V a side after the ramp.
   * - 8
     - A buffer gate biased from a fraction of vdd loses most of its current at the slow corner and costs about 20 MHz/V of pushing.
     - medium
     - The buffer bias comes from ibuf, a leg of the tail mirror, through an nfet_01v8 diode and res_high_po.
     - swing at the slow corner in every band; vco prints buffer_low_ma and buffer_high_ma beside the pushing. Buffer output at least 2561 mVpp. The stage current moves from 1.00 to 1.52 mA over the supply range at the slow corner, and pushing there is 2.76 MHz/V.
   * - 9
     - Extracted netlists with one device a finger could take 30 to 60 minutes of CI.
     - medium
     - Wide fingers, lower current, short kick runs.
     - Not built yet. The timed extracted runs come with the first drawn pair and tail, and stand in signoff/pending.
   * - 10
     - Wire loads were one subcircuit a block, so once the blocks are drawn the nets between them (drains, gates, s) would carry no load, and a corner at 2.66 GHz would really sit near 2.62 GHz.
     - medium
     - ``wire_route`` in cells/wires.spice holds the routing between blocks (25 fF and 1 Ohm a drain, 8 fF a gate, 10 fF and 2 Ohm on s) and stays in kowhai_vco when the blocks are drawn. Only the per-block loads go.
     - Every bench runs with wire_route in the netlist, so cover_high and cover_low include it. Met: cover_low 2.307 GHz, cover_high 2.700 GHz.

Review of the changes made in the first cut
-------------------------------------------

The first cut changed the plan in seven places. One reviewer who had no part in the changes was given only the specification and the changes, and worked cases through them at the three corners of the locked limits and at crossings outside them. The changes were:

- The gate-bias filter capacitor moved off ct behind 20 kOhm.
- The fixed tank capacitance is split to vss.
- The tail's reference leg holds the mirror drain near s through a replica of one pair device whose gate is on ct. The tail gains ct and vss ports and the transformer a vss port.
- ``wire_route`` holds the routing between blocks.
- The bank's on-state nodes sit at 0.15 V, and the switch-oxide figure counts gate to channel only.
- V_ct is 0.16 vdd.
- The one-sided kick is judged by its settled common mode.

No case made a locked row fail at the three corners. The reviewer showed the cases below. The first-cut design was changed for three of them and the other three are listed.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and present result
   * - At slow process, 1.62 V and 100 C, bands 2 and 3 at vtune 1.4 V settle at 0.29 and 0.28 V a side. That is under the 0.3 V a side that every measure requires, so tune, swing and vco give no figure there. The tail current is normal, and the tank's Q falls when hot.
     - medium
     - None yet. This corner is outside the three of the locked limits, and the crossing runs belong to the closure of the corners.
     - swing run outside CI at that crossing: 0.28 V (band 3) and 0.30 V (band 2) largest a side, no figure. Listed in signoff/pending.
   * - The tail filter capacitor was one 32 um cap_mim_m3_1. The kit's Magic generator draws at most 30 um a side, and would have dropped 12% of the capacitance at layout.
     - medium
     - Eight 22 um units.
     - By reading of the generator's limit. The layout and LVS come with the drawn tail.
   * - A band change while running, from 0 to 3 at the fast corner and vtune 1.4 V, takes about 0.5 us to settle through the tail gate filter. The other way, a switch node dips to -0.34 V for a few ns.
     - low
     - None. No row covers band changes. A later band-select loop must wait 0.5 us or more a step.
     - Run outside CI with the bits stepped at 30 ns. Listed in signoff/pending.
   * - The phase-noise estimate leaves out the filter resistor's noise on the tail gate, converted through the amplitude. 100 kOhm gave 26 nV/rtHz at 1 MHz and about -121 dBc/Hz, against the stated omission of flicker upconversion alone.
     - low
     - The filter went to 25 kOhm and 7.8 pF at the same time constant. The estimate's description now names this path.
     - .noise at typical: 18.5 nV/rtHz on gt at 1 MHz, about -124 dBc/Hz at 49 MHz/V (by a run that moved gt by 11 mV).
   * - At the slow corner iref sits at 0.43 V. The bench's 8 um by 1 um reference sink delivered 96.4 uA, not 100 uA.
     - low
     - The bench sink is 20 um by 1 um. The pin table gives the 0.4 V compliance that the reference must have.
     - Every bench now draws its 100 uA through the larger sink.
   * - ct carries 0.1 V of ripple at twice the oscillation frequency. Through the replica's gate it reached the iref pin as 53 mV peak to peak.
     - low
     - The replica's gate is fed from ct through 50 kOhm with 0.5 pF.
     - Transient outside CI at the slow corner, band 3, vtune 1.4 V: 0.5 mV peak to peak on iref, with 0.11 V still on ct.

The reviewer also replayed the original common-mode fault (1 pF on ct with the fixed capacitor across the tank), and both the cm_decay row and the settled-amplitude measure catch it. The replica gate's capacitance on ct left the common mode stable. The reviewer did not check the phase noise at the worst corner, more than two mismatch samples, every grid point at every corner, other ramp rates, the buffer devices' gate-drain oxide, or the realism of the transformer model.
