kowhai-tank pair transconductance at its bias

* SUPPLY AND TAIL
* 1.2 mA, the tail's current between bands 0 and 3, with 20 kOhm of output
* resistance and the tail's drain capacitance
Vdd vdd 0 {vdd}
Itail vdd s 1.2m
Rtail vdd s 20k
Ctail s 0 10f

* GATE DRIVE
* The secondary holds both gates at 0.3 V through its half-winding resistance.
Vcm cm 0 0.3
Vinp inp cm dc 0 ac 0.5
Vinn inn cm dc 0 ac 0.5 180
Rgp inp g_p 5.5
Rgn inn g_n 5.5

* PRIMARY AND TANK
* Each drain sits on half the primary to vss, beside 1 pF of tank capacitance.
Lpp d_p pp 4.3n
Rpp pp sp 6.75
Vsp sp 0 0
Cpp d_p 0 1p
Lpn d_n pn 4.3n
Rpn pn sn 6.75
Vsn sn 0 0
Cpn d_n 0 1p

xdut d_p d_n g_p g_n s pair

.control
* RF LOSSES
* as in rf_losses.inc, on the pair
alter @m.xdut.xm1.msky130_fd_pr__pfet_01v8[rgatemod]=3
alter @m.xdut.xm2.msky130_fd_pr__pfet_01v8[rgatemod]=3
let rgate_on = (@m.xdut.xm1.msky130_fd_pr__pfet_01v8[rgatemod]
+ + @m.xdut.xm2.msky130_fd_pr__pfet_01v8[rgatemod]) / 3
print rgate_on

op
let id_ma = 1000 * i(vsp)
let vs_v = v(s)
let vd_mv = 1000 * v(d_p)
print id_ma vs_v vd_mv

* DIFFERENTIAL TRANSCONDUCTANCE
* drain current difference over the gate voltage difference at the pins
ac lin 1 1meg 1meg
let gm_ms = 1000 * abs((i(vsp) - i(vsn)) / (v(g_p) - v(g_n)))
print gm_ms
.endc
.end
