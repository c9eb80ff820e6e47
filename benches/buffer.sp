kowhai-tank buffer drive into the divider load
.param vin_peak=0.4 rsource=300

* SUPPLY
Vdd vdd 0 {vdd}

* BIAS CURRENT
* A pfet_01v8 mirror of the tail's buffer finger sources the 50 uA, so ibuf sits
* on a real output conductance and not an ideal source.
Iref gref 0 50u
XMR gref gref vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMB ibuf gref vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* TANK DRIVE
* The drains idle at 0 V, and 300 Ohm a side stands for the loaded tank.
Vsp sp 0 sin(0 {vin_peak} 2.5g)
Vsn sn 0 sin(0 {-vin_peak} 2.5g)
Rsp sp in_p {rsource}
Rsn sn in_n {rsource}

* DIVIDER INPUTS
Cop out_p 0 50f
Con out_n 0 50f

xdut in_p in_n out_p out_n ibuf vdd 0 buffer

.control
save out_p out_n
tran 1p 20n

* SETTLED SWING
* The coupling network settles within a few ns, so read the last 8 ns.
let vout = v(out_p) - v(out_n)
meas tran vout_max max vout from=12n to=20n
meas tran vout_min min vout from=12n to=20n
let swing_mvpp = (vout_max - vout_min) * 1e3
print swing_mvpp
.endc
.end
