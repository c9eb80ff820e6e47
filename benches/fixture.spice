* SUPPLY AND REFERENCE
* ramp0 = 0 ramps the supply and the bits from 0 V over the first microsecond
.param ramp0=1
Vdd vsup 0 pwl(0 {ramp0*vsup} 1u {vsup})
Rdd vsup vdd 1

* REFERENCE SINK
* A bench amplifier holds 0.25 V over a res_high_po through an nfet_01v8 whose
* drain is the pin, as the chip's reference will. The resistor is twenty of
* the amplitude loop's setpoint units in parallel (2.5 kOhm), so the loop's
* setpoint sees the bench's V/R cancel. The amplifier runs from its own steady
* supply and its output is held between 0 and 1.8 V.
Vrref rref 0 0.25
Bop rgate 0 v = 0.9 + 0.9*tanh(1000*(v(rref) - v(rtop)))
* 20 um keeps it in saturation down to 0.45 V on the pin; the pin sits at 0.72 V or more.
XNRS iref_src rgate rtop 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XRREF rtop 0 0 sky130_fd_pr__res_high_po w=0.35 l=49.2 m=20 mult=20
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
