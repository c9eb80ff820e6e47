.subckt tail vdd iref s b0 b1 ibuf vss
* Every mirror device is built from one finger of 8 um at L = 0.25 um, 50 uA at the
* reference density. L = 0.25 um rather than 0.5 um keeps the base fingers to 144 um
* at 0.2 V of overdrive, so s keeps its capacitance low and the tail stays out of
* triode at 1.62 V and 0 C.

* REFERENCE DIODE
* two fingers take the 100 uA reference
XMD iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.25 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* GATE FILTER
* about 100 kOhm and 2 pF, a corner near 0.8 MHz that removes the diode's noise
* from the 1 MHz offset
XRF1 iref rf vss sky130_fd_pr__res_high_po w=0.35 l=54
XRF2 rf gt vss sky130_fd_pr__res_high_po w=0.35 l=54
XCF gt vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* TAIL FINGERS
* 18 fingers always on (band 0, highest band and highest R_diff), 3 more for b0
* and 6 for b1, so band 3 gets 1.5 times band 0 and the amplitude stays near
* 0.47 V a side as R_diff falls with frequency
XMT s gt vdd vdd sky130_fd_pr__pfet_01v8 w=144 l=0.25 nf=18 ad=20.88 as=23.2 pd=149.2 ps=165.8
XMT0 s g0 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.25 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16
XMT1 s g1 vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.25 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32

* BUFFER BIAS LEG
* one finger, 50 uA into the buffer's diode
XMB ibuf gt vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* FINGER SWITCHES
* A transmission gate passes gt to a band finger, and a pull-up parks the finger's
* gate at vdd when its bit is low. Both pass devices are needed because gt sits
* near 0.7 V, where neither device alone conducts at every corner.
XN0 gt b0 g0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP0 gt nb0 g0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU0 g0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1 gt b1 g1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 gt nb1 g1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU1 g1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BIT INVERTERS
XI0N nb0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI0P nb0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI1N nb1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1P nb1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends tail
