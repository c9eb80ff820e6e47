.subckt gate_bias vdd vss ct
* DIVIDER
* 102 kOhm over 20 kOhm sets 0.16 vdd and draws 15 uA. Above 0.15 vdd for the
* pair's triode margin at the fast corner, at 0.03 V of tail headroom at 1.62 V.
XR1 vdd r1 vss sky130_fd_pr__res_high_po w=0.35 l=27
XR2 r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=27
XR3 r2 r3 vss sky130_fd_pr__res_high_po w=0.35 l=27
XR4 r3 m vss sky130_fd_pr__res_high_po w=0.35 l=27
XR5 m vss vss sky130_fd_pr__res_high_po w=0.35 l=20.5

* FILTER
XC1 m vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* CENTRE-TAP FEED
* The filter capacitor must not sit on ct. Seen through 20 kOhm, ct has no
* low-impedance path at RF, so a common-mode swing on the secondary moves ct
* and not the gates. With 1 pF on ct the common mode oscillated at 4.8 GHz.
XRI m ct vss sky130_fd_pr__res_high_po w=0.35 l=21
.ends gate_bias
