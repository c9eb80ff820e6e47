* SUPPLY AND REFERENCE
* ramp0 = 0 ramps the supply and the bits from 0 V over the first microsecond
.param ramp0=1
Vdd vsup 0 pwl(0 {ramp0*vsup} 1u {vsup})
Rdd vsup vdd 1
Viref iref iref_src 0
Iref iref_src 0 100u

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
