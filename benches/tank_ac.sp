kowhai-tank differential capacitance of the tank at 2.5 GHz
.param band=0 vtune=0.8
.param bit0={band-2*floor(band/2)} bit1={floor(band/2)}

* SUPPLY
Vdd vdd 0 {vdd}

* CONTROLS
Vt vtset 0 {vtune}
Rt vtset vtune 1k
Ct vtune 0 10p
Vb0 b0set 0 {bit0*vdd}
Rb0 b0set b0 1k
Vb1 b1set 0 {bit1*vdd}
Rb1 b1set b1 1k

* DIFFERENTIAL DRIVE
* The drains idle at 0 V, where the transformer's grounded centre tap holds them.
Vp d_p 0 dc 0 ac 0.5
Vn d_n 0 dc 0 ac 0.5 180

xdut d_p d_n vtune b0 b1 vdd 0 tank

.control
save vp#branch
let omega = 2*pi*2.5e9

* BOTH TUNING ENDS
* The capacitance rises with vtune.
alterparam vtune = 0.2
reset
* RF LOSSES
* as in rf_losses.inc, on the varactors, after each reset
alter @m.xdut.xv1.msky130_fd_pr__pfet_01v8[rgatemod]=3
alter @m.xdut.xv2.msky130_fd_pr__pfet_01v8[rgatemod]=3
let rgate_on = (@m.xdut.xv1.msky130_fd_pr__pfet_01v8[rgatemod]
+ + @m.xdut.xv2.msky130_fd_pr__pfet_01v8[rgatemod]) / 3
print rgate_on
ac lin 1 2.5e9 2.5e9
let c_low_ff = 1e15*imag(-i(vp))/omega
set c_low = "$&c_low_ff"
print c_low_ff
destroy all

alterparam vtune = 1.4
reset
* RF LOSSES, again after the reset
alter @m.xdut.xv1.msky130_fd_pr__pfet_01v8[rgatemod]=3
alter @m.xdut.xv2.msky130_fd_pr__pfet_01v8[rgatemod]=3
let rgate_on = (@m.xdut.xv1.msky130_fd_pr__pfet_01v8[rgatemod]
+ + @m.xdut.xv2.msky130_fd_pr__pfet_01v8[rgatemod]) / 3
print rgate_on
ac lin 1 2.5e9 2.5e9
let c_high_ff = 1e15*imag(-i(vp))/omega
print c_high_ff

let tune_ratio = c_high_ff/$c_low
print tune_ratio
.endc
.end
