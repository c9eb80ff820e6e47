Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked concrete cases by hand and found the nine faults below. A second reading of the plan added the case on inter-block wiring. Each row names the fix taken and the run that covers it, with the present result from the sign-off run at commit 4058619 (``signoff run signoff/kowhai_tank.toml``, typical, slow and fast corners), which simulates pair, tail, tank and buffer from their extractions, gate_bias from its schematic and the routing between blocks from ``wire_route``.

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
     - pnoise prints rdiff_ohm, ql and leff_nh in every band. At typical and vtune 0.8 V, R_diff is 1.13 to 1.36 kOhm, Q_L 8.7 to 9.5 and L_eff 4.93 to 5.18 nH from band 3 to band 0. The oxide row is met at 1.917 V, and at 1.955 V at fast process, 1.98 V and 0 C.
   * - 2
     - A secondary that resonates with the gate load near the band leaves no oscillation in 2.35 to 2.65 GHz, or swings L_eff and Q by 2 to 1 across the bands.
     - high
     - Secondary half 2.2 nH on about 0.5 pF of drawn gate load. The secondary resonates at 4.56 to 4.70 GHz.
     - Rows single_peak (exactly one open-loop peak in 1.5 to 4.5 GHz, every band and corner) and secondary_resonance (4.5 GHz or more). Met: one peak at every band, vtune and corner, and the secondary at 4.563 GHz or more.
   * - 3
     - The conducting pair device leaves saturation at its drain peak when v_d (1 + n) exceeds V_ct + abs(Vth), which binds at the fast corner.
     - high
     - n near 0.55, V_ct at 0.17 vdd, amplitude held near 0.5 V.
     - Row pair_saturation, v(g) - v(d) + abs(Vth) of at least 0.1 V over the swing grid at every corner. Met: 0.180 V at the fast corner, band 3, vtune 0.2 V, and 0.158 V over 10 mismatch samples there.
   * - 4
     - Bank switches biased off at vdd see 2.2 to 2.4 V gate to drain.
     - high
     - Off-state nodes at 1.0 V and on-state nodes at 0.15 V through a res_high_po divider.
     - Row switch_oxide, 1.98 V or less over the swing grid at every corner. Met: 1.835 V at the fast corner, band 3, vtune 0.8 V.
   * - 5
     - One tail current cannot hold the amplitude window over 2.2 to 2.8 GHz.
     - high
     - The band bits add tail fingers (20, 22, 23 and 25 fingers of 16 um for bands 0 to 3).
     - swing prints amp_v over its grid at every corner, vco prints power in every band. The amplitude stays within 0.43 to 0.61 V a side over the grid at the three corners and the two crossings that bind. Power in the worst band is 3.58 mW at typical.
   * - 6
     - Benches could pass a circuit that does not oscillate.
     - high
     - A figure is printed only from at least 50 cycles of 0.6 V differential peak or more, each within 3% of the ten before it. t90 is measured against at least 0.3 V a side.
     - The measurement tests reject a decaying sinusoid, a signal under 0.6 V and a record of 40 settled cycles, and pass. vco prints every band's amplitude from the end of its record, a dead core's too. The planted circuit fault (the secondary wound in phase) stops the core and the amplitude row catches it at 2e-14 V.
   * - 7
     - A differential kick on a symmetric deck seeds no common mode, and each half-circuit regenerates by itself.
     - medium
     - No capacitor on s. The centre tap has no low-impedance path at RF (the gate-bias filter sits behind 20 kOhm), and the fixed tank capacitance is split to vss.
     - Rows cm_decay (growth rate after a common-mode kick, negative), cm_one_sided (settled common mode under 0.1 of the differential amplitude after a one-sided kick) and ramp_start (oscillation after a 1 us supply ramp), bands 0 and 3 at every corner. Met: -769/us or faster, 0.053 of the differential amplitude at most, and 0.547 V a side after the ramp. Under 10 mismatch samples at typical, -876/us and 0.049.
   * - 8
     - A buffer gate biased from a fraction of vdd loses most of its current at the slow corner and costs about 20 MHz/V of pushing.
     - medium
     - The buffer bias comes from ibuf, a leg of the tail mirror, through an nfet_01v8 diode and res_high_po.
     - swing at every corner in every band, and at slow process, 1.62 V and 100 C. vco prints the buffer's drop at both supplies beside the pushing. Buffer output at least 1144 mVpp, pushing at most 12.4 MHz/V.
   * - 9
     - Extracted netlists with one device a finger could take 30 to 60 minutes of CI.
     - medium
     - Wide fingers, lower current, short kick runs.
     - The extracted fingers are merged into one instance with m and mult before simulation. The whole sign-off run took 9 min 49 s of wall time and 57.2 min of CPU on 8 cores, and one extracted kick run 18.4 s. The model run is not built yet and stands in signoff/pending.
   * - 10
     - Wire loads were one subcircuit a block, so once the blocks are drawn the nets between them (drains, gates, s) would carry no load, and a corner at 2.66 GHz would really sit near 2.62 GHz.
     - medium
     - ``wire_route`` in cells/wires.spice holds the routing between blocks and stays in kowhai_vco now that the blocks are drawn. Only the per-block loads went. It now holds computed values for the drawn tank loop (1.9 Ohm a drain), the pair's gate poly and rails (6.6 Ohm a gate) and the varactors' poly (9.3 kOhm a side across the tank).
     - Every bench runs with wire_route in the netlist, so cover_high and cover_low include it. Met: cover_low 2.297 GHz, cover_high 2.668 GHz.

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
     - swing run outside CI at that crossing: 0.28 V (band 3) and 0.30 V (band 2) largest a side, no figure. Mended later (first-cut review below), and now held by the row amplitude_slow_hot, met at 0.426 V.
   * - The tail filter capacitor was one 32 um cap_mim_m3_1. The kit's Magic generator draws at most 30 um a side, and would have dropped 12% of the capacitance at layout.
     - medium
     - Eight 22 um units.
     - By reading of the generator's limit. The filter is now sixteen 30 um units, drawn, and passes DRC and LVS in ``signoff run signoff/tail.toml``.
   * - A band change while running, from 0 to 3 at the fast corner and vtune 1.4 V, takes about 0.5 us to settle through the tail gate filter. The other way, a switch node dips to -0.34 V for a few ns.
     - low
     - None. No row covers band changes. With the later 200 kOhm and 29 pF filter a band-select loop must wait about 30 us a step.
     - Run outside CI with the bits stepped at 30 ns, not run again since the filter changed. Listed in signoff/pending.
   * - The phase-noise estimate leaves out the filter resistor's noise on the tail gate, converted through the amplitude. 100 kOhm gave 26 nV/rtHz at 1 MHz and about -121 dBc/Hz, against the stated omission of flicker upconversion alone.
     - low
     - The filter went to 25 kOhm and 7.8 pF at the same time constant. The estimate's description now names this path.
     - .noise at typical: 18.5 nV/rtHz on gt at 1 MHz, about -124 dBc/Hz at 49 MHz/V (by a run that moved gt by 11 mV). The first-cut review below showed far more at the tuning ends. pnoise now prints the term at every point.
   * - At the slow corner iref sits at 0.43 V. The bench's 8 um by 1 um reference sink delivered 96.4 uA, not 100 uA.
     - low
     - The bench sink is 20 um by 1 um. The pin table gives the 0.4 V compliance that the reference must have.
     - Every bench now draws its 100 uA through the larger sink. With the later 16 um mirror at L = 0.5 um, iref sits at 0.38 V at the slow corner.
   * - ct carries 0.1 V of ripple at twice the oscillation frequency. Through the replica's gate it reached the iref pin as 53 mV peak to peak.
     - low
     - The replica's gate is fed from ct through 50 kOhm with 0.5 pF.
     - Transient outside CI at the slow corner, band 3, vtune 1.4 V: 0.5 mV peak to peak on iref, with 0.11 V still on ct.

The reviewer also replayed the original common-mode fault (1 pF on ct with the fixed capacitor across the tank), and both the cm_decay row and the settled-amplitude measure catch it. The replica gate's capacitance on ct left the common mode stable. The reviewer did not check the phase noise at the worst corner, more than two mismatch samples, every grid point at every corner, other ramp rates, the buffer devices' gate-drain oxide, or the realism of the transformer model.

Review of the first cut
-----------------------

The first cut was reviewed after it landed: its netlists, benches and runs were read, a reviewer who had no part in the design worked cases through it with short simulations, and the crossings were run. The present results are from the sign-off run at commit 4058619 on the drawn blocks, and from ``make crossings`` at commit 4058619.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and present result
   * - White noise on the tail gate reaches the frequency through the amplitude. At typical, band 1, the gate moved the frequency by about 560 MHz/V at vtune 1.4 V, and with 18.5 nV/rtHz on the gate that alone gave about -103 dBc/Hz, while the estimate, taken at vtune 0.8 V, read -117.
     - high
     - The estimate is the power sum of the Leeson term and one term each for the tail gate, the reference input, the centre tap and the tail's own drain noise, each from .noise times a sensitivity measured by stepping the node. The tail gate filter went to 200 kOhm and 29 pF (a corner near 27 kHz), and the centre tap is fed through 4 kOhm from a divider filtered by 29 pF.
     - pnoise at every band, vtune 0.2, 0.8 and 1.4 V and corner, printing each term. Worst -114.36 dBc/Hz (typical, band 0, vtune 1.4 V), which meets -108 and the -114 dBc/Hz stretch.
   * - The amplitude spread 2:1 over PVT at a fixed band and vtune, from 0.28 V a side at slow process, 1.62 V and 100 C (no figure) to 0.58 V at fast process, 1.98 V and 0 C with the varactor oxide at 1.953 V.
     - high
     - The open-loop bench showed the bank switches' on-resistance and a loop gain of about 1.2 when slow and hot. The pair went to 320 um, the bank switches to two and a half times their width, the buffer to the load its 600 mVpp needs, and the tail to 20, 22, 23 and 25 fingers. Three attempts are recorded in doc/failures.md.
     - Rows amplitude_slow_hot (0.426 V), buffer_swing_slow_hot (1144 mVpp) and oxide_fast_cold (1.955 V), all met. The four other crossings (doc/crossings.md) meet every row, with amplitudes of 0.45 to 0.61 V a side. The architecture's window top of 0.55 V is exceeded at vtune 0.2 V, which is listed in signoff/pending.
   * - Tail mismatch moved the amplitude by about 4% (1 sigma). One of 8 samples left 0.090 V of pair saturation margin at fast, band 3, and one put 1.988 V on the oxide at fast process, 1.98 V and 0 C.
     - medium
     - The mirror is built from 16 um fingers at L = 0.5 um, four times the area of the first cut's, which halves its mismatch. Fixed-seed rows with 10 samples where each figure binds.
     - oxide_mismatch 1.928 V, oxide_fast_cold_mismatch 1.968 V, pair_saturation_mismatch 0.158 V, startup_mismatch 10.2 ns, cm_decay_mismatch -876/us and cm_one_sided_mismatch 0.049, all met.
   * - The planted tail fault stopped the core, so no figure was printed and signoff counted a crash, which is no catch.
     - medium
     - vco prints every band's amplitude from the end of its record, a dead core's too, and the amplitude row (at least 0.40 V a side) judges it. Once the tail was drawn its schematic left the simulation, so the planted circuit fault became the secondary wound in phase.
     - The fault's run in the sign-off: caught by the amplitude row at 2e-14 V.
   * - The buffer drew 1.87 mA of the 2.81 mA at typical for 2.5 to 3.3 Vpp against 600 mVpp, and its sizing comment disagreed with its operating point.
     - medium
     - Six 2 um fingers at L = 0.3 um with 2.4 kOhm loads, sized for 1 Vpp at its worst point, with comments that match the operating point.
     - Core and buffer 3.58 mW at typical. Buffer output at least 1144 mVpp (slow process, 1.62 V, 100 C), and 992 mVpp in the buffer's own sign-off.
   * - Device probes failed on extracted netlists, extraction adds n-well capacitance on s, and wiring resistance is never simulated.
     - medium
     - The benches probe nodes only, and take abs(Vth) from a replica device in the bench. The n-well capacitance comes from the extractions. The pair's gates are contacted at both ends, and the computed resistance of the drain routing, the gate poly and rails and the varactors' poly is held in ``wire_route``.
     - The sign-off run on the extracted blocks, with every row met but the model, which is not built. The common-mode rows are met with the drawn pair.

Review of the architecture changes
----------------------------------

The mends above changed the architecture: the tail gate filter's corner, the centre tap's feed, the pair's width and the centre tap at 0.17 vdd, the bank switches' width and the tail's finger counts. One reviewer who had no part in them was given only the specification and the changes, and worked cases through them with short simulations on the schematic, before the blocks were drawn. The reviewer reported the four cases below.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and present result
   * - Under mismatch at fast process, 1.98 V and 0 C, band 3, vtune 1.4 V, one sample of 40 put 1.993 V on the varactor oxide.
     - high
     - The mirror went from 8 um at L = 0.25 um to 16 um at L = 0.5 um, which halves its mismatch.
     - Row oxide_fast_cold_mismatch, 10 samples: 1.968 V at worst, met.
   * - A supply step from 1.62 to 1.98 V in 1 ns at fast process and 0 C put 2.004 V on the varactor oxide for about 450 ns, against 44 ns with the first cut's filters.
     - medium
     - None. The specification sets no supply step, and the slow filters are what the phase noise needs.
     - Not run on the drawn blocks. Listed in signoff/pending.
   * - The tail devices' own drain noise on s was missing from the phase-noise estimate.
     - medium
     - pnoise adds it as the noise current on s from .noise times the frequency's sensitivity to the tail current, measured by a 50 uA step.
     - Printed as pn_tail at every point, -120.2 dBc/Hz at worst (typical, band 0, vtune 1.4 V).
   * - A band change from 3 to 0 dipped the bank switch nodes to -0.55 V for about 10 ns.
     - low
     - None. No row covers band changes.
     - Not run on the drawn blocks. Listed in signoff/pending.

Review of the model change
--------------------------

The model was planned as a quadratic in vtune fitted through 0.2, 0.8 and 1.4 V, and missed the model row at the typical corner (see the design failures). The change made it a cubic with a fourth fit point at 0.35 V, on the peak of the tuning curve, and proposed that the datasheet hold vtune at 0.5 V or more in lock because Kvco is positive below the peak. One reviewer who had no part in the change was given only the specification, the change and the model bench's transistor frequencies at the three corners. The reviewer ran the model bench at each corner with extra points at 0.25 to 0.45 V, and found no fault in the cubic itself. Its error was at most 0.037% at the extra points, the cubic has no turning point inside 0.2 to 1.4 V other than the peak, and its noise gain of 3.35 on a measurement noise near 1e-6 moves K3 by well under 1%. The reviewer reported the four cases below.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and present result
   * - A lock rule that holds only in lock can latch the PLL at the low rail. At slow, band 1, a target of 2.555 GHz has its lock point at 0.558 V and a second, unstable solution at 0.273 V. A loop that starts at vtune 0.2 V lowers vtune and stays there. From a start at 0.2 V every target between f(0.2) and f(0.5) of the chosen band latches, 15 to 22 MHz a band at slow.
     - high
     - The datasheet requires vtune to be preset to about 0.8 V before the loop closes and held at 0.5 V or more whenever the loop runs, and the band select to choose the band whose lock point lies nearest mid-range. The model warns once for each excursion below 0.5 V.
     - ``make model-test``: the checks "vtune 0.3 V warned once" and "a second excursion warns again" pass at every corner's parameters. No PLL-level run was made.
   * - Nothing checked that the bands still cover 2.35 to 2.65 GHz over the 0.5 to 1.4 V lock range.
     - medium
     - The model bench prints the lock range's top (lock_high), the least overlap of adjacent bands over it (lock_overlap) and the greatest Kvco at its floor from runs at 0.45 and 0.5 V (lock_kvco). Three project rows hold them at every corner. The bottom of the range is band 3 at 1.4 V, which cover_low already holds.
     - Rows lock_high (at least 2.65 GHz), lock_overlap (at least 0) and lock_kvco (at most 0). At typical, 2.726 GHz, 105 MHz and -74 MHz/V (model bench at commit 8f516ac).
   * - The peak positions were misstated. The curves peak at 0.36 V (typical), 0.42 V (slow) and 0.22 V (fast), not at 0.4 and 0.5 V, and at fast Kvco is slightly positive at 0.2 V.
     - low
     - The datasheet quotes the measured peaks from the 0.05 V sweep.
     - ``make tune-sweep``.
   * - The spread of Kvco over the lock range, 2.4 to 4.1 to 1 by corner, is not stated, and the model's slope near 1.4 V is about 12% steeper than the transistors' at 1.3 V.
     - low
     - The datasheet gives Kvco at the ends of the lock range at every corner, from the transistors and from the model.
     - ``make tune-sweep``.

The reviewer did not check the peak positions and the lock range at the crossings or under mismatch, vtune below 0.2 V, or a lock held across a temperature drift.

Review of the drawn core
------------------------

The drawn and extracted core was reviewed after it signed off at the three corners. A reviewer who had no part in it read the netlists, benches and documents and worked cases with short simulations, with the intrinsic input resistance of the pair and varactors turned on and the transformer's resistance following its metal. The repairs are below. The present results are from the runs named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Repair
     - Test or run, and present result
   * - 16
     - The kit's pfet cards leave rgatemod at 0, so the varactors' channel resistance and the pair's gate resistance were never simulated. With them, typical, band 0, vtune 1.4 V fell from 0.497 to 0.29 V a side.
     - high
     - Every bench and command bench turns on BSIM4's intrinsic input resistance (rgatemod 3, the cards' own xrcrg1 and xrcrg2) on the pair and varactors after each reset (benches/rf_losses.inc), on schematic and extracted netlists alike, since the merged extractions carry the schematic's device names. The varactors went to L = 0.26 um, 40 fingers a side, contacted at both ends.
     - Each bench prints rgate_on, held at 4 by a project row on every bench. See the sign-off run in the README for R_diff and Q_L in every band at vtune 0.2 and 1.4 V.
   * - 17
     - The transformer's series resistors were fixed, while its windings' metal spans -18% to +26% over the corners and rises 0.35% a kelvin.
     - high
     - The primary (met5) and secondary (met4) resistors follow rm5 and rm4 of the corner's rescap file and the kit's tc1 and tc2 for each metal, at Q of 10 and 7 at 2.5 GHz, typical and 27 C. The amplitude is held in closed loop.
     - The window rows at the three corners and at both crossings (amplitude_window, amplitude_slow_hot, amplitude_fast_cold).
   * - 18
     - No fixed tail current holds the window once the tank's loss moves by 2 to 1, and the slow, hot row had no mismatch samples.
     - medium
     - The amplitude loop below. Ten-sample rows at slow, 1.62 V, 100 C and at fast, 1.98 V, 0 C.
     - amplitude_slow_hot_mismatch, buffer_swing_slow_hot_mismatch, amplitude_fast_cold_mismatch and oxide_fast_cold_mismatch; ``make oxide-mismatch`` over 100 samples.
   * - 19
     - The phase-noise estimate left out the buffer's bias nodes.
     - low
     - pnoise steps both buffer gates and takes their mean's noise density, a term of its own.
     - pn_buf_dbc at every pnoise point, -126.7 dBc/Hz at typical, band 0, vtune 1.4 V (``signoff sim ... pnoise`` at commit 27544d0).
   * - 20
     - The model has an enable input and the circuit has no power-down.
     - low
     - Not repaired here. The power-down mode is a later change.
     - Listed in signoff/pending.

Review of the amplitude-loop plan
---------------------------------

The plan of the losses and the closed amplitude loop was reviewed before the work began. The reviewer's four findings and the repairs made are below. The present results are from the sign-off in ``.ci/run`` at commit 94dc3ac and from the recorded closed-loop runs (``make loop-runs``) at commits f370843 and 97d57b2.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Repair
     - Test or run, and present result
   * - 21
     - A reference of 100 uA times a res_high_po spreads 1.41 to 1 between the two crossings, more than the window's 1.375.
     - high
     - The loop is designed to the window budget below. Its reference is a copy of iref through a setpoint resistor of the same res_high_po units over which the chip makes iref from a fixed voltage, so their product does not follow the resistors. The datasheet states this as a requirement on iref.
     - The budget below. Rows amplitude_window (0.453 to 0.499 V a side over the swing grid), amplitude_slow_hot (0.453 V), amplitude_fast_cold (0.449 V) and their ten-sample rows (0.427 and 0.438 V at worst), all met in the sign-off at commit b667e1c.
   * - 22
     - A loop that starts from a railed integrator winds the tail to its top, which at fast, 1.98 V, 0 C puts about 2.35 V on the varactor oxide.
     - high
     - The integrator starts at 0 V, the least current of 0.60 to 0.63 iref, and rises only while the detector sees less than the setpoint. The steered part is bounded at 2 iref, so the tail's range is about 0.6 to 2.5 iref. Held at its least current the core gives 0.32 V a side at fast, 1.98 V, 0 C, band 3, vtune 1.4 V, and at its most 0.56 V at slow, 1.62 V, 100 C, band 0, vtune 1.4 V, with iref 13% low there (loop_range).
     - ``make loop-runs``: at commit f370843 the power-up at fast process, 1.98 V, 0 C overshot by 27% with 1.987 V on the varactor oxide, over the limit. With the error amplifier's tail cut to a third (commit 97d57b2) it overshot by 11%. With the present actuator and the tail at L = 6 um (commit 55c30df) it overshoots by 12%, to 0.525 V a side with 1.918 V on the varactor oxide, and settles at 0.467 V in 58 us.
   * - 23
     - A loop slow enough for the phase noise takes tens of microseconds to settle, too long for a sign-off run, while a fast loop passes the reference's noise at 1 MHz.
     - high
     - The loop crosses over at 6 to 11 kHz. In the sign-off its stability is a gain and phase margin composed from short runs (loop_gain), and every kick run starts with the integrator preset at its regulated value by a short search in the same deck. The closed-loop transients are make targets whose results are recorded.
     - Rows loop_gain_margin and loop_phase_margin at the three corners (crossover 6.1 to 7.3 kHz, phase margin 72.8 to 76.9 degrees, gain margin 38.7 to 40.3 dB) and at fast process, 1.98 V, 0 C (10.3 kHz, 70.9 degrees, 36.8 dB), all met in the sign-off at commit b667e1c. The loop's own noise term (pn_loop_dbc) is printed at every pnoise point.
   * - 24
     - A step of iref moves the setpoint and the actuator together and shows nothing of the loop's margin.
     - medium
     - The recorded step run steps a loss across the tank instead.
     - ``make loop-runs`` at commit 55c30df: 5 kOhm across the tank taken away in 10 ns at typical, band 3, vtune 1.4 V. The amplitude jumps from 0.466 to 0.585 V a side (1.972 V on the varactor oxide) before the loop can act, and settles within 2% at 0.464 V 47 us after the step.

Amplitude loop
--------------

The loop (cells/amp_loop.spice) holds the drain amplitude a side. Two small pfet_01v8 followers with their gates on d_p and d_n pull a held node, det, to the troughs. A replica follower with its gate on vss, at four times the followers' mean current, gives setp. The detector's bias current I_b flows through a setpoint resistor of 13/12 of a res_high_po unit from sense to det, so at regulation sense equals setp and the troughs sit I_b times that resistor below the replica's level. An NMOS-input error amplifier copies its side currents to vc at 1/15 and integrates them on 7.2 pF. vc steers a bounded current of 2 iref through a PMOS pair, XSA on vc and XSB on vr, between a dump and a second output mirror. vr is a copy of iref across three setpoint units, 0.3 V at every corner, and the pair's halves match, so the split follows vc less vr. The mirrors sink the steered part and a base of 0.5 iref out of the tail's mirror input, and the least current, with vc at 0 V, is 0.60 to 0.63 iref. The tail gate filter (27 kHz) lies inside the loop.

At power-up vc starts at 0 V, the least current. The soft start is the integrator's own slew: while the detector sees less than the setpoint, the error amplifier's output saturates at about a fifteenth of its tail current and raises vc by 2.6 to 4.2 mV/us, so the current rises over tens of microseconds and the loop takes over as the amplitude reaches the setpoint, without a wound-up integrator to overshoot. vc is not held at its least current until the detector sees amplitude, because at slow process, 1.62 V and 100 C in band 0 the least current does not start the core, and a hold there would leave it dead. The cost is power-up time at that corner (see the review of the loop change).

The reference tracks what the window needs. The chip's reference current is a fixed voltage over a res_high_po of the same units (the bench holds 0.25 V over twenty units in parallel), and I_b is a copy of it, so I_b times the setpoint resistor does not follow the resistors' corner or temperature. The datasheet states that as a requirement on iref.

Window budget
~~~~~~~~~~~~~

The window is 0.40 to 0.55 V a side, a ratio of 1.375. The parts below are from runs on the drawn loop's extraction.

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - Part
     - Spread
     - Run
   * - Reference: I_b times the setpoint resistor over the three corners at 0 and 100 C
     - 0.4242 to 0.4349 V, +-1.3%
     - loop_det (block alone, antiphase sinusoids on the drains) at commit 0604323
   * - Detector: its error and its change over amplitude, process, temperature, band and vtune, on the drawn tank
     - regulated amplitude 0.453 to 0.499 V a side over the swing grid, 0.449 to 0.465 V at fast, 0 C and 0.453 to 0.462 V at slow, 100 C, +-4.9% in all (this includes the reference's spread)
     - swing in the sign-off of ``.ci/run`` at commit b667e1c, loop preset at regulation
   * - Offset under mismatch, 3 sigma
     - sigma 13.7 mV (typical), 15.0 mV (slow) and 14.2 mV (fast) of regulated amplitude, +-9.6% at 3 sigma, of which the error amplifier's input offset is sigma 5 mV
     - loop_det with the sign-off's 10 fixed-seed samples at each corner, at commit 0604323
   * - Loop error: the integrator leaves no static error, but the error amplifier's own systematic offset
     - 0.4 to 1.6 mV (+-0.3%) with vc at 0.35 V. Where vc regulates under 0.1 V the amplifier's output sink leaves saturation, and at fast process, 1.98 V, 0 C (vc 0.068 V in band 3) the closed loop holds the amplitude 2 mV above the preset's reading
     - loop_det at commit 0604323, and ``make loop-runs`` at commit 55c30df
   * - Reference voltage: the chip's fixed voltage and its resistor against the setpoint units
     - not part of the IP, and every bench holds 0.25 V exactly
     - a requirement in the datasheet
   * - Product
     - 0.408 to 0.544 V a side, a ratio of 1.33 against 1.375: the swing grid's 0.453 V less 3 sigma and its 0.499 V plus 3 sigma. At fast process and 0 C the systematic offset lifts 0.465 V to 0.467 V, and 0.512 V at 3 sigma
     -

The budget closes at 3 sigma with 2.0% to spare at the bottom and 1.0% at the top, so the chip's reference voltage must hold within about +-1.0% of its value over process, supply and temperature for the product to stay inside the window. That leaves little margin for an untrimmed reference, and stands open in signoff/pending. The largest part is the detector's own spread with the waveform over band and vtune, and the next the mismatch of the followers, replica and setpoint copies.

The kick runs preset the loop where the detector's error is zero, which leaves out the error amplifier's input offset and its systematic offset at low vc. The ten-sample rows therefore carry the detector's, replica's and setpoint's mismatch and not those offsets, which the budget above counts.

Loop dynamics and noise: at band 3, vtune 1.4 V the loop crosses over at 6.1 (slow) to 7.3 kHz (typical) over the three corners, with a phase margin of 72.8 to 76.9 degrees and a gain margin of 38.7 to 40.3 dB (loop_gain in the sign-off at commit b667e1c). At fast process, 1.98 V and 0 C, where the loop regulates with vc lowest and its gain is highest, it crosses over at 10.3 kHz with 70.9 degrees and 36.8 dB, and two rows hold that point. The error amplifier's tail at L = 6 um sets these, twice the slew and gain of L = 12 um, which gave 3.4 to 4.5 kHz with the present actuator (loop_gain with the loop's schematic at commit ca7b976). The loop's devices add 0.37 nV/rtHz to the tail gate at 1 MHz, a term of -136.2 dBc/Hz at typical, band 0, vtune 1.4 V, against -124.4 for the rest of the tail gate (pnoise in the sign-off at commit b667e1c).

Review of the amplitude-loop change
-----------------------------------

The loop, its budget and its description were given to one reviewer who had no part in them, with the specification, at commit f370843. The reviewer read the loop's cell, the top cell, the loop benches, the fixture and this document, and worked cases on the extracted blocks with ``signoff sim`` and small ngspice decks: the loop block alone over corners and temperature, with the bench's reference and with a fixed current, 20 and 10 fixed-seed samples of the detector and the error amplifier, the loop gain at fast process and 0 C, the actuator's range at its ends, a band change with the integrator left at the old band's value, the supply step, and one closed-loop run of 40 us at fast process, 0 C. The reviewer did not run pnoise, a closed-loop power-up or a loss step, nor check the loop's layout. The findings and what was done about them:

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Repair or reason for none
     - Test or run, and present result
   * - The datasheet did not state the requirement on iref that the setpoint relies on. With a fixed 100 uA instead of a fixed voltage over res_high_po, the setpoint spans 0.377 to 0.496 V over the corners and temperatures, +-14%.
     - medium
     - The datasheet's pin table and operating conditions state the form of the reference, its resistor and its tolerance.
     - By reading.
   * - The budget left out the chip's reference voltage, which every bench holds at exactly 0.25 V, and the match between the chip's reference resistor and the setpoint units.
     - medium
     - The budget now carries it as a requirement. With the mismatch found below it closes with 0.6% to spare at the top, so the reference voltage must hold within about +-0.6%, which leaves no room for an untrimmed reference.
     - Listed in signoff/pending (amplitude_budget).
   * - At fast process, 1.98 V and 0 C the loop regulates with vc at 0.05 V, where its gain is highest: crossover 16.6 kHz, phase margin 60.9 degrees, outside the range stated for the three corners, and no row held that point.
     - low
     - Rows loop_gain_margin_fast_cold and loop_phase_margin_fast_cold. After the slower error amplifier below, that point crosses over at 7.8 kHz with 75.0 degrees and 36.1 dB.
     - loop_gain at commit 97d57b2, and the rows in CI.
   * - There is no hold on vc. At slow process, 1.62 V and 100 C in band 0 the core does not start at the least current, so power-up waits for vc to slew to about 0.2 V, and the ramp bench, which waits 48 us, sees no oscillation at that crossing. The power-up time there was estimated at about 150 us.
     - high
     - The soft start is the integrator's slew, and a hold would leave that corner dead (see the description above). The slew was then cut to a third for the fast corner's overshoot (next row), which lengthens this power-up. The datasheet gives the power-up time, and the ramp bench's row stays at the three corners.
     - ``make loop-slow-hot`` at commit 55c30df, with the present actuator and the error amplifier's tail at L = 6 um: vc rises at 2.6 mV/us with the core dead over the first 40 us, so the core starts about 75 us after the ramp and power-up takes an estimated 200 us. The whole power-up there was not simulated, and it stands in signoff/pending (power_up_slow_hot).
   * - The loop was never shown closed in a recorded run, and the budget's runs predated the drawn loop.
     - medium
     - ``make loop-runs`` was run and recorded. At commit f370843 it found the power-up at fast process, 0 C overshooting by 27% with 1.987 V on the varactor oxide (the design failures). The error amplifier's tail then went to a third of its current (commit 97d57b2), and the runs were made again. The budget was rerun on the drawn loop.
     - ``make loop-runs`` at commit 55c30df: at fast process, 0 C the amplitude overshoots by 12% to 0.525 V with 1.918 V on the varactor oxide and settles at 0.467 V in 58 us. At the three corners it rises without overshoot (oxide 1.838 to 1.859 V) and settles within 2% in 79 to 108 us. A loss step of a fifth of the tank's loss at typical peaks at 0.585 V and 1.972 V before the loop can act. The README quotes the runs.
   * - The regulated amplitude's sigma under mismatch is 12.8 mV at typical over 20 samples, about 1.5 times the budget's.
     - medium
     - The budget takes 13.7 to 15.0 mV from the sign-off's ten samples at each corner.
     - loop_det with 10 samples at each corner at commit 0604323 (the budget above).
   * - A band change leaves vc at the old band's value. At fast process, 0 C a change from band 0 to band 3 starts band 3 at 0.573 V a side with 1.957 V on the varactor oxide at vtune 1.4 V, and at 0.591 V at vtune 0.2 V, until the loop recovers over some 15 to 20 us.
     - medium
     - None in this change. The band-select loop is the next piece of work, and its sequence must change bands at a vtune that leaves room, or the tail's band fingers must track the bands more closely at fast process and 0 C.
     - Listed in signoff/pending (band_change).
   * - Where the loop regulates with vc under 0.1 V (fast process, 0 C), the error amplifier's output sink leaves saturation, and the amplifier balances 9 to 15 mV away from sense = setp. The closed loop then holds the amplitude 11 to 18 mV above what the kick runs' preset reads.
     - medium
     - None in the circuit. The closed-loop power-up at fast process, 0 C records the amplitude and oxide that the loop really holds there, and the budget counts the offset.
     - The closed-loop power-up at fast process, 1.98 V, 0 C settles at 0.467 V a side with vc at 0.072 V (``make loop-runs`` at commit 55c30df), against 0.465 V in the swing row's kick run, so at 1.98 V the offset shows little in closed loop. With the passives low at 1.62 V, where vc regulates at 0.05 V, no closed-loop run was made. Listed in signoff/pending (loop_offset_low_vc).

The cases that found no fault were the supply step (1.873 V on the oxide, amplitude 0.434 to 0.462 V), the same step held longer with the loop frozen (0.440 V), vtune moved from 0.5 to 1.4 V faster than the loop at fast process, 0 C (0.502 V), the least current at fast process, 0 C, band 3, vtune 0.2 V (0.341 V, under the setpoint), the most current at slow process, 1.62 V, 100 C, band 0 (0.632 to 0.637 V, im above the sink's knee), a band change at slow process, 100 C (the band fingers track there), the kick runs' preset against sense = setp, the error amplifier's input offset (sigma 3.97 mV over 20 samples) and the reference tracking with the bench's reference (0.431 to 0.435 V). The loop's own gate oxides were read from the netlist and not simulated.

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Repair or reason for none
     - Test or run, and present result
   * - Slow process, 1.62 V, 0 C, passives low: least current held 0.662 V a side, 2.031 V varactor oxide.
     - high
     - Matched PMOS steering pair against vr, least current 0.60 to 0.63 iref.
     - signoff/crossings.toml rows, 1.856 V at worst.
   * - Slow process, 1.62 V, 100 C, passives high: bands' top 2.6463 GHz, under 2.65 GHz.
     - low
     - Fixed capacitors 5.3 um square, bands 0.45% higher.
     - signoff/crossings.toml cover_high_slow_hot, 2.6585 GHz.
