* SUPPLY AND REFERENCE
* ramp0 = 0 ramps the supply and the bits from 0 V over the first microsecond
.param ramp0=1
Vdd vsup 0 pwl(0 {ramp0*vsup} 1u {vsup})
Rdd vsup vdd 1

* REFERENCE SINK
* The 100 uA is drawn by an nfet_01v8 mirror on its own steady bench supply, as
* a reference circuit would draw it. An ideal current source pulled iref to
* -11.7 V while vdd was still down and left the tail gate at -0.8 V.
Vrsup rsup 0 1.8
Irset rsup rgate 100u
* 20 um keeps it in saturation down to the 0.43 V that iref reaches at 1.62 V and 0 C.
XNRD rgate rgate 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XNRS iref_src rgate 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
Viref iref iref_src 0

* CONTROLS
Vt vtset 0 {vtune}
Rt vtset vtune 1k
Ct vtune 0 10p
Vb0 b0set 0 pwl(0 {ramp0*bit0*vsup} 1u {bit0*vsup})
Rb0 b0set b0 1k
Vb1 b1set 0 pwl(0 {ramp0*bit1*vsup} 1u {bit1*vsup})
Rb1 b1set b1 1k

* DIVIDER INPUTS
Cop out_p 0 50f
Con out_n 0 50f

xdut vdd 0 iref vtune b0 b1 out_p out_n kowhai_vco
