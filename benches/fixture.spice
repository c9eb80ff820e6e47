* SUPPLY AND REFERENCE
* ramp0 = 0 ramps the supply and the bits from 0 V over the first microsecond.
* step_up steps it by that much in 1 ns at step_at. lift raises it throughout,
* for loop_preset.inc's operating point.
.param ramp0=1 step_up=0 step_at=20n lift=0
Vdd vbase 0 pwl(0 {ramp0*vsup} 1u {vsup})
Vstep vsup vbase pwl(0 {lift} {step_at} {lift} {step_at+1n} {lift+step_up})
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

* LOOP PRESET
* Kick runs hold the amplitude loop's integrator at vc_preset for the operating
* point, which loop_preset.inc finds, and a run from the supply ramp leaves it
* at 0 V. The detector's hold node and the error amplifier's input behind the
* setpoint resistor take tens of nanoseconds to settle from the operating
* point, so they start where they sit at regulation (sense at setp, det below
* it by the resistor's drop). The search runs kick the tank hard with
* preset_kick.
.param vc_preset=0 sense_preset=0 det_preset=0 preset_kick=0
.ic v(xdut.xloop.vc)={vc_preset} v(xdut.xloop.sense)={sense_preset} v(xdut.xloop.det)={det_preset}
Ikpre xdut.d_n xdut.d_p pulse(0 {2m*preset_kick} 0.1n 20p 20p 100p)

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
