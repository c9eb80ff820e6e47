.subckt tank d_p d_n vtune b0 b1 vdd vss
* FIXED CAPACITANCE
* About 60 fF a side to vss, not across the tank, so the common mode resonates
* with the differential mode and not near its second harmonic. The wider pair,
* the drawn blocks' wiring and the shorter varactors' larger minimum
* capacitance took the rest of the fixed capacitance.
* 5.3 um square sets the bands' top at 2.654 GHz or more at 100 C with the
* MIM capacitance high, over the range's 2.65 GHz, and their bottom at
* 2.296 GHz or less at 0 C with it low. Less capacitance raises the bands and,
* with the frequency, the loop's highest amplitude, against the window
* budget's spare at the top.
XCFP d_p vss sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
XCFN d_n vss sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3

* VARACTORS
* gate on the tank, channel and well on vtune; 40 fingers of 4 um a side give
* about 250 MHz of tuning in each band.
* L = 0.26 um: the channel resistance, which BSIM4's intrinsic input
* resistance carries, falls with L squared. At 0.5 um the varactors' Q was 3
* to 13 and the tank's R_diff fell to 0.85 kOhm (typical, band 0). At 0.26 um
* a finger gives half the capacitance swing, so twice the fingers, and the
* extra minimum capacitance came out of the fixed capacitors. Below 0.26 um
* the generator contacts each gate at one end only, which put 12 Ohm of poly
* and contacts in series a side against about 5 Ohm contacted at both ends.
* wire_route holds that series loss as a parallel one. m and mult as for the
* pair.
XV1 vtune d_p vtune vtune sky130_fd_pr__pfet_01v8 w=4 l=0.26 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=40 mult=40
XV2 vtune d_n vtune vtune sky130_fd_pr__pfet_01v8 w=4 l=0.26 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=40 mult=40

* BIT 0
* 0.1 pF a side in series with the switch, about 120 MHz a step
XC0P d_p a0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XC0N d_n c0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* 50 um in 10 um fingers: Ron near 10 Ohm. At 12 um the on-resistance, which
* doubles from fast and cold to slow and hot, set most of the amplitude spread
* in the bands that use the bank.
XS0 a0 on0 c0 vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74
* Off, the switch nodes sit near 1.0 V, so the gate-drain oxide sees about 1.0 V
* plus the node's share of the swing. A bias of vdd would put 2.2 V on it.
* On, the 268 kOhm pull-up holds them at 0.15 V, so the gate-source oxide stays
* below vdd when the node's small swing dips under ground (2.03 V at 1.98 V).
* Divider: 47 kOhm from off, 50 kOhm to vss, 268 kOhm from vdd.
XR0A a0 m0 vss sky130_fd_pr__res_high_po w=0.35 l=43
XR0C c0 m0 vss sky130_fd_pr__res_high_po w=0.35 l=43
XR0T off0 m0 vss sky130_fd_pr__res_high_po w=0.35 l=49.5
XR0B m0 vss vss sky130_fd_pr__res_high_po w=0.35 l=52.7
XR0U vdd u0 vss sky130_fd_pr__res_high_po w=0.35 l=143
XR0V u0 m0 vss sky130_fd_pr__res_high_po w=0.35 l=143

* BIT 1
* twice bit 0, built from the same MIM unit
XC1P d_p a1 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XC1Q d_p a1 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XC1N d_n c1 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XC1M d_n c1 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XS1 a1 on1 c1 vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XR1A a1 m1 vss sky130_fd_pr__res_high_po w=0.35 l=43
XR1C c1 m1 vss sky130_fd_pr__res_high_po w=0.35 l=43
XR1T off1 m1 vss sky130_fd_pr__res_high_po w=0.35 l=49.5
XR1B m1 vss vss sky130_fd_pr__res_high_po w=0.35 l=52.7
XR1U vdd u1 vss sky130_fd_pr__res_high_po w=0.35 l=143
XR1V u1 m1 vss sky130_fd_pr__res_high_po w=0.35 l=143

* BIT INVERTERS
* minimum size, since they drive only gates and switch once a band change
* off drives the bias divider, on drives the switch gate
XI0N off0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI0P off0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XJ0N on0 off0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJ0P on0 off0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI1N off1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1P off1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XJ1N on1 off1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJ1P on1 off1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends tank
