.subckt amp_loop vdd vss iref im d_p d_n
* REFERENCE
XPD cd iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=4 nf=50 ad=23.2 as=24.128 pd=174.5 ps=181.48
XCD iref vcb cd cd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=50 ad=23.2 as=24.128 pd=174.5 ps=181.48
XPB nd iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=25 ad=12.064 as=12.064 pd=90.74 ps=90.74
XPT steer iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=4 nf=100 ad=46.4 as=47.328 pd=349.0 ps=355.98
XPS cs iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.2 l=4 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XCS sense vcb cs cs sky130_fd_pr__pfet_01v8_lvt w=3.2 l=1 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XPR cr iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=4 nf=2 ad=0.928 as=1.856 pd=6.98 ps=13.96
XCR setp vcb cr cr sky130_fd_pr__pfet_01v8_lvt w=6.4 l=1 nf=2 ad=0.928 as=1.856 pd=6.98 ps=13.96
XB vcb vcb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCB vcb vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XNC vcb nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.58 as=0.87 pd=4.58 ps=6.87
XPO nbias iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=5 ad=2.784 as=2.784 pd=20.94 ps=20.94

* OUTPUT MIRROR
XND nd nd vss vss sky130_fd_pr__nfet_01v8 w=90 l=6 nf=6 ad=13.05 as=17.4 pd=91.74 ps=122.32
XNS im nd vss vss sky130_fd_pr__nfet_01v8 w=90 l=6 nf=6 ad=13.05 as=17.4 pd=91.74 ps=122.32

* ACTUATOR
XA vss vc steer steer sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XRB steer nd vss sky130_fd_pr__res_high_po w=2.85 l=12.1

* DETECTOR
XMP vss d_p det det sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN vss d_n det det sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCH det vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRS1 sense r1 vss sky130_fd_pr__res_high_po w=0.35 l=49.2
XRS2 r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=49.2
XRS3 r2 r3 vss sky130_fd_pr__res_high_po w=0.35 l=49.2
XRS4 r3 r4 vss sky130_fd_pr__res_high_po w=0.35 l=49.2
XRS5 r4 det vss sky130_fd_pr__res_high_po w=0.35 l=49.2
XRS6 r4 det vss sky130_fd_pr__res_high_po w=0.35 l=49.2
XRS7 r4 det vss sky130_fd_pr__res_high_po w=0.35 l=49.2
XRE rd vss setp setp sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRD1 rd rd1 vss sky130_fd_pr__res_high_po w=0.35 l=49.2
XRD2 rd1 vss vss sky130_fd_pr__res_high_po w=0.35 l=49.2

* ERROR AMPLIFIER
XNB nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=20 ad=2.9 as=3.19 pd=25.8 ps=28.38
XNT tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIS ds sense tail vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIR dr setp tail vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLS ds ds vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=4 nf=15 ad=4.64 as=4.64 pd=36.64 ps=36.64
XLR dr dr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=4 nf=15 ad=4.64 as=4.64 pd=36.64 ps=36.64
XOS vc ds vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOR mr dr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR mr mr vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO vc mr vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INTEGRATOR
XC1 vc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2 vc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC3 vc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC4 vc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends amp_loop
