.subckt gate_bias vdd vss ct
* DIVIDER
* 102 kOhm over 21.5 kOhm sets 0.17 vdd and draws 15 uA. The wider pair has a
* larger gate swing, and 0.16 vdd left it 0.10 V from triode at the fast
* corner, band 3 and vtune 0.2 V. Each step of 0.01 vdd costs the tail 0.016 V
* of headroom at 1.62 V.
XR1 vdd r1 vss sky130_fd_pr__res_high_po w=0.35 l=27
XR2 r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=27
XR3 r2 r3 vss sky130_fd_pr__res_high_po w=0.35 l=27
XR4 r3 m vss sky130_fd_pr__res_high_po w=0.35 l=27
XR5 m vss vss sky130_fd_pr__res_high_po w=0.35 l=22

* FILTER
* 29 pF puts the divider's corner near 0.3 MHz. ct's low-frequency noise moves
* the frequency by about 60 MHz/V, and with 1 pF the divider's 17 nV/rtHz
* reached ct unfiltered.
XC1 m vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2 m vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC3 m vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC4 m vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC5 m vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC6 m vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC7 m vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC8 m vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC9 m vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC10 m vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC11 m vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC12 m vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC13 m vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC14 m vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC15 m vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC16 m vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* CENTRE-TAP FEED
* The filter capacitor must not sit on ct. Seen through 4 kOhm, ct still has
* no low-impedance path at RF, against the 75 Ohm of the gates' common mode at
* 2.5 GHz, so a common-mode swing on the secondary moves ct and not the gates.
* With 1 pF on ct the common mode oscillated at 4.8 GHz. 20 kOhm here put
* 18 nV/rtHz of its own on ct.
XRI m ct vss sky130_fd_pr__res_high_po w=0.35 l=4.2
.ends gate_bias
