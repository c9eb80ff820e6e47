.subckt buffer in_p in_n out_p out_n ibuf vdd vss
* BIAS DIODE
* ibuf (50 uA) sets the gate bias, so the stage current follows the reference
* and not the supply. Seven fingers against the stage's six hold the gate about
* 0.1 V over threshold. The stage's higher drain voltage lifts its share to
* about 58 uA a side at DC.
XMD ibuf ibuf vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.3 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32

* COUPLING
* 0.1 pF against about 25 fF at the gate, so 80% of the tank swing reaches it
XCP in_p gp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCN in_n gn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* 20 kOhm, far above the coupling capacitor's 0.6 kOhm at 2.5 GHz
XRP ibuf gp vss sky130_fd_pr__res_high_po w=0.35 l=21
XRN ibuf gn vss sky130_fd_pr__res_high_po w=0.35 l=21

* COMMON-SOURCE STAGE
* The gate swings 0.33 to 0.51 V either side of its bias, several times the
* overdrive, so the stage conducts in pulses. Its mean current is 0.17 to
* 0.43 mA a side while oscillating, about 0.32 mA at typical. Six 2 um fingers
* give 1.0 Vpp where the tank swing is smallest (slow, 100 C, vtune 1.4 V).
* L = 0.3 um rather than 0.15 um doubles the gate capacitance for the same
* drive, which keeps the load on the tank that the band capacitors were sized with.
XMP out_n gp vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.3 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
XMN out_p gn vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.3 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
* 2.4 kOhm with about 65 fF on each output puts the pole near 1 GHz, so at 2.5 GHz
* the swing is set mostly by the capacitance and little by the resistor corner.
* The 0.8 V mean drop at typical leaves the stage saturated but for the top of
* each pulse.
XLP vdd out_n vss sky130_fd_pr__res_high_po w=2.85 l=20
XLN vdd out_p vss sky130_fd_pr__res_high_po w=2.85 l=20
.ends buffer
