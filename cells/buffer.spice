.subckt buffer in_p in_n out_p out_n ibuf vdd vss
* BIAS DIODE
* ibuf (50 uA) sets the gate bias, so the stage current follows the reference
* and not the supply
XMD ibuf ibuf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* COUPLING
* 0.1 pF against about 25 fF of gate: 80% of the tank swing reaches the gate
XCP in_p gp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCN in_n gn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* 20 kOhm, far above the coupling capacitor's 0.6 kOhm at 2.5 GHz
XRP ibuf gp vss sky130_fd_pr__res_high_po w=0.35 l=21
XRN ibuf gn vss sky130_fd_pr__res_high_po w=0.35 l=21

* COMMON-SOURCE STAGE
* eight 2 um fingers mirror the 2 um diode by 8, 0.4 mA a side
XMP out_n gp vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XMN out_p gn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
* 700 Ohm puts the output pole near 3 GHz with the 50 fF load
XLP vdd out_n vss sky130_fd_pr__res_high_po w=2.85 l=5.1
XLN vdd out_p vss sky130_fd_pr__res_high_po w=2.85 l=5.1
.ends buffer
