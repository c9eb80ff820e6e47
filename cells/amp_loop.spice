.subckt amp_loop vdd vss iref im d_p d_n
* REFERENCE
* Every PMOS copy of the pin is built from one lvt finger of 3.2 um at L = 4 um,
* 2 uA at typical. A single 3.2 um finger copying a diode of 16 um fingers gave
* 1.4 to 5.5% more current, varying with the corner, and moved the setpoint.
* lvt because a pfet_01v8 diode needs 1.2 to 1.3 V at 100 uA, which left the
* pin at 0.3 V at 1.62 V, too low for the reference to sink. The lvt diode
* puts it at 0.74 V (slow) to 1.33 V (fast).
* 50 fingers, the pin's 100 uA
XPD cd iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=4 nf=50 ad=23.2 as=24.128 pd=174.5 ps=181.48
XCD iref vcb cd cd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=50 ad=23.2 as=24.128 pd=174.5 ps=181.48
* 25 fingers, the base current of 0.5 iref. With XSB's share at vc = 0 V it
* stays under the 0.65 iref that the core needs for the setpoint where the
* tank's loss is least (slow or skewed process at 0 C with the passives low).
XPB nd iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=25 ad=12.064 as=12.064 pd=90.74 ps=90.74
* 100 fingers, the actuator's bounded current of 2 iref
XPT steer iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=4 nf=100 ad=46.4 as=47.328 pd=349 ps=355.98
* End dummies of the one array row that ends on drain columns, since XPB and
* XPO have odd finger counts. Each is off, gate on vdd, and shares the end
* drain column of XPB or XPO, so it is drawn and kept by LVS.
XDB nd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.2 l=4 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XDO nbias vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.2 l=4 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98

* SETPOINT AND REPLICA CURRENTS
* Cascoded, so that their main devices sit at the pin diode's source-drain
* voltage (0.32 to 0.42 V) while sense and setp move with the corner. Plain
* copies followed vdd and spread the setpoint by 2.6%.
* four fingers, I_b = 8 uA into the setpoint resistor and the followers.
* sense settles behind the setpoint resistor and the error amplifier's gate,
* so R_s is kept low: at 2 uA through 217 kOhm it took 30 ns, which a kick run
* cannot wait for.
XPS cs iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12.8 l=4 nf=4 ad=1.856 as=2.784 pd=13.96 ps=20.94
XCS sense vcb cs cs sky130_fd_pr__pfet_01v8_lvt w=12.8 l=1 nf=4 ad=1.856 as=2.784 pd=13.96 ps=20.94
* eight fingers, 16 uA into the replica
XPR cr iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25.6 l=4 nf=8 ad=3.712 as=4.64 pd=27.92 ps=34.9
XCR setp vcb cr cr sky130_fd_pr__pfet_01v8_lvt w=25.6 l=1 nf=8 ad=3.712 as=4.64 pd=27.92 ps=34.9

* CASCODE BIAS
* At W/L = 1/3 and 2 uA this diode needs 0.32 to 0.42 V more than a cascode,
* which is the main devices' source-drain voltage
XB vcb vcb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Noise on vcb reaches every copy through the main devices' output
* conductance; 1.8 pF holds it
XCB vcb vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* 4 of the bias diode's 20 fingers, 2 uA
XNC vcb nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
* five fingers, 10 uA into the bias diode
XPO nbias iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=5 ad=2.784 as=2.784 pd=20.94 ps=20.94

* OUTPUT MIRRORS
* 1:1 each, the base through XND and XNS and the actuator's part through XNL
* and XNM, into im. W/L = 15 keeps each sink within 5% down to im = 0.28 V
* (slow) to 0.37 V (fast) at the most current. L = 6 um for flicker: at
* L = 1 um one pair put 22 pA/rtHz into im at 1 MHz, most of it flicker.
XND nd nd vss vss sky130_fd_pr__nfet_01v8 w=90 l=6 nf=6 ad=13.05 as=17.4 pd=91.74 ps=122.32
XNS im nd vss vss sky130_fd_pr__nfet_01v8 w=90 l=6 nf=6 ad=13.05 as=17.4 pd=91.74 ps=122.32
* lvt, since nl must stay 0.1 V under sb, which sits near 0.62 V with fast
* PMOS and slow NMOS at 100 C
XNL nl nl vss vss sky130_fd_pr__nfet_01v8_lvt w=90 l=6 nf=6 ad=13.05 as=17.4 pd=91.74 ps=122.32
XNM im nl vss vss sky130_fd_pr__nfet_01v8_lvt w=90 l=6 nf=6 ad=13.05 as=17.4 pd=91.74 ps=122.32

* ACTUATOR
* XPT's 2 iref splits between XSA, which dumps it, and XSB, which passes it to
* the output mirror. The pair's wells sit on their own sources and vr is a
* resistor drop matched to the chip's reference, so the split follows vc - vr
* and hardly the corner. At vc = 0 V XSB still passes about 0.1 iref, and the
* least current is 0.60 to 0.63 iref.
* W = 160 um at L = 0.5 um keeps the pair near weak inversion, so the current
* rises by 16 to 24 uA over the first 0.1 V of vc, which the core's start at slow
* process, 100 C needs.
XSA vss vc sa sa sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.18
XSB nl vr sb sb sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.18
* 0.6 kOhm each, the slope's degeneration
XRA steer sa vss sky130_fd_pr__res_high_po w=2.85 l=4.85
XRB steer sb vss sky130_fd_pr__res_high_po w=2.85 l=4.85
* one finger, 0.02 iref through three 50 kOhm units: vr = 0.3 V
XPV vr iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.2 l=4 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XRV1 vr v1 vss sky130_fd_pr__res_high_po w=0.35 l=49.2
XRV2 v1 v2 vss sky130_fd_pr__res_high_po w=0.35 l=49.2
XRV3 v2 vss vss sky130_fd_pr__res_high_po w=0.35 l=49.2
* 1.8 pF, so the units' noise on vr is filtered before 1 MHz
XCV vr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* DETECTOR
* The followers' sources follow the troughs of d_p and d_n, det sitting near
* |Vgs| - A. pfet_01v8, not lvt: its 0.78 V or more at 1 uA keeps det near
* 0.25 V or above at fast process and 100 C, which the followers need to stay
* saturated. At L = 0.15 um the same device needed only 0.39 V there. Each
* follower loads its drain with 3.2 to 3.5 fF at 2.5 GHz.
XMP vss d_p det det sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN vss d_n det det sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.5 pF: I_b droops det by 3 mV between troughs
XCH det vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* SETPOINT
* I_b through 13/12 of a 50 kOhm unit (one unit, then twelve in parallel)
* lifts sense by 0.433 V, which centres the amplitude in its window with the
* detector's own error. The units match those of the chip's reference
* resistor, so the reference's V/R cancels.
XRS1 sense r1 vss sky130_fd_pr__res_high_po w=0.35 l=49.2
XRS2 r1 det vss sky130_fd_pr__res_high_po w=0.35 l=49.2
XRS3 r1 det vss sky130_fd_pr__res_high_po w=0.35 l=49.2
XRS4 r1 det vss sky130_fd_pr__res_high_po w=0.35 l=49.2
XRS5 r1 det vss sky130_fd_pr__res_high_po w=0.35 l=49.2
XRS6 r1 det vss sky130_fd_pr__res_high_po w=0.35 l=49.2
XRS7 r1 det vss sky130_fd_pr__res_high_po w=0.35 l=49.2
XRS8 r1 det vss sky130_fd_pr__res_high_po w=0.35 l=49.2
XRS9 r1 det vss sky130_fd_pr__res_high_po w=0.35 l=49.2
XRS10 r1 det vss sky130_fd_pr__res_high_po w=0.35 l=49.2
XRS11 r1 det vss sky130_fd_pr__res_high_po w=0.35 l=49.2
XRS12 r1 det vss sky130_fd_pr__res_high_po w=0.35 l=49.2
XRS13 r1 det vss sky130_fd_pr__res_high_po w=0.35 l=49.2

* REPLICA
* A follower's geometry at 16 uA, four times a follower's mean current, since
* a follower conducts only near its trough and then at several times its mean.
* Its drain sits at 0.40 V on 25 kOhm, so its source-drain and gate-drain
* voltages match a follower's at the trough.
XRE rd vss setp setp sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRD rd vss vss sky130_fd_pr__res_high_po w=0.35 l=24.5

* ERROR AMPLIFIER
* NMOS inputs, since sense and setp sit at 0.9 to 1.1 V. Each input side's
* current is copied to vc at 1/15, which sets the loop's speed and its slew.
* The slew is the soft start: from power-up vc rises at the amplifier's full
* output current while the tail filter settles and the core starts, so it must
* stay under the regulated vc of fast process, 0 C until the core oscillates.
XNB nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=20 ad=2.9 as=3.19 pd=25.8 ps=28.38
* One finger at L = 6 um. At slow process vc must climb about 0.17 V from the
* least current before the core starts, which at L = 12 um took until some
* 115 us after the supply ramp. At L = 4 um vc slewed at 6 to 9 mV/us at fast
* process, 0 C, reached three times its regulated value before the core
* started, and the amplitude overshot by 27%.
XNT tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 16 um2 each for offset, in weak inversion at 0.25 uA
XIS ds sense tail vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIR dr setp tail vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 15 fingers against one: the 1/15 division
XLS ds ds vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=4 nf=15 ad=4.64 as=4.64 pd=36.64 ps=36.64
XLR dr dr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=4 nf=15 ad=4.64 as=4.64 pd=36.64 ps=36.64
XOS vc ds vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOR mr dr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1:1 at about 18 nA, 8 um2 each for offset
XMR mr mr vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO vc mr vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INTEGRATOR
* 7.2 pF, a plain capacitor node that benches preset with .ic. It starts at
* 0 V, the least current.
XC1 vc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2 vc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC3 vc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC4 vc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends amp_loop
