.subckt tail vdd iref s b0 b1 ibuf ct vss
* Every mirror device is built from one finger of 16 um at L = 0.5 um, 50 uA at
* the reference density and 0.2 V of overdrive. Against 8 um at 0.25 um the
* four times larger area halves the mirror's mismatch, which moved the amplitude
* by 4% (1 sigma) and put the varactor oxide near 1.99 V in one sample of 40 at
* fast process, 1.98 V and 0 C. It doubles the tail's capacitance on s.

* REFERENCE LEG
* Two mirror fingers take the 100 uA reference. Their drain is held near s by a
* copy of one pair device at the pair's current density (40 um at 100 uA), with
* its gate on ct, so the mirror sees the tail's 0.3 V and not a diode's 1.1 V
* of source-drain voltage. As a plain diode it gave the tail 77% of its ratio
* at 1.62 V and 0 C, and too little swing at vtune 1.4 V.
XMD x iref vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
XMR iref cr x x sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
* ct carries 0.1 V of ripple at twice the oscillation frequency, which the
* replica's gate put on the iref pin; 50 kOhm and 0.5 pF keep it there
XRR ct cr vss sky130_fd_pr__res_high_po w=0.35 l=52.7
XCR cr vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* GATE FILTER
* 200 kOhm and 29 pF, a corner near 27 kHz. Low-frequency noise on gt moves
* the tail current, and through the amplitude the varactors' mean capacitance,
* by up to 850 MHz/V at vtune 1.4 V. Above the corner the resistor's own
* noise on gt falls as 1/(C sqrt(R)), so C is as large as the area allows and
* R sets the rest. 100 kOhm left gt at 2.2 nV/rtHz at 1 MHz at typical, which
* set -113.1 dBc/Hz in band 0 at vtune 1.4 V. The filter settles in about
* 30 us after power-up or a band change.
* Four straight 50 kOhm bodies in series, and sixteen 30 um capacitor units,
* the generator's largest.
XRF1 iref f1 vss sky130_fd_pr__res_high_po w=0.35 l=51.8
XRF2 f1 f2 vss sky130_fd_pr__res_high_po w=0.35 l=51.8
XRF3 f2 f3 vss sky130_fd_pr__res_high_po w=0.35 l=51.8
XRF4 f3 gt vss sky130_fd_pr__res_high_po w=0.35 l=51.8
XCF1 gt vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF2 gt vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF3 gt vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF4 gt vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF5 gt vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF6 gt vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF7 gt vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF8 gt vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF9 gt vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF10 gt vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF11 gt vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF12 gt vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF13 gt vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF14 gt vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF15 gt vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF16 gt vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* TAIL FINGERS
* 20 fingers always on (band 0, highest band and highest R_diff), 2 more for b0
* and 3 for b1, so band 3 gets 1.25 times band 0. With the wide bank switches
* R_diff falls little with frequency. On the drawn blocks this puts every band
* at 0.53 to 0.58 V a side at fast process, 1.98 V and 0 C, vtune 1.4 V, where
* the varactor oxide binds (1.955 V at most), and at 0.42 V or more at slow
* process, 1.62 V and 100 C.
XMT s gt vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=0.5 nf=20 ad=46.4 as=51.04 pd=330.3 ps=363.4
XMT0 s g0 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
XMT1 s g1 vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=3 ad=9.28 as=9.28 pd=65.16 ps=65.16

* BUFFER BIAS LEG
* one finger, 50 uA into the buffer's diode
XMB ibuf gt vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* FINGER SWITCHES
* A transmission gate passes gt to a band finger, and a pull-up parks the finger's
* gate at vdd when its bit is low. Both pass devices are needed because gt sits
* near 0.7 V, where neither device alone conducts at every corner.
* L = 0.5 um for every device on gt, g0 and g1: at 0.15 um their off leakage,
* about 30 nA at fast process and 100 C, flowed through the filter resistor
* and took the tail to 94% of its ratio.
XN0 gt b0 g0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP0 gt nb0 g0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU0 g0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1 gt b1 g1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 gt nb1 g1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU1 g1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BIT INVERTERS
* minimum size, since they drive only gates and switch once a band change
XI0N nb0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI0P nb0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI1N nb1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1P nb1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends tail
