kowhai-tank start-up and common-mode kicks
.include ../cells/kowhai_vco.spice
.include fixture.spice
.param band=1 vtune=0.8 vsup={vdd}
.param bit0={band-2*floor(band/2)} bit1={floor(band/2)}

* KICKS AT 1 NS
* 35 uA for 120 ps moves each side of the 0.8 pF tank by about 5 mV, so the
* differential kick is 10 mV; the common-mode and one-sided kicks move a side by 10 mV
.param kdm=0 kcm=0 kone=0
Ikdm xdut.d_n xdut.d_p pulse(0 {kdm} 1n 20p 20p 100p)
Ikcp 0 xdut.d_p pulse(0 {kcm} 1n 20p 20p 100p)
Ikcn 0 xdut.d_n pulse(0 {kcm} 1n 20p 20p 100p)
Ikone 0 xdut.d_p pulse(0 {kone} 1n 20p 20p 100p)

.control
set wr_singlescale
set wr_vecnames
save xdut.d_p xdut.d_n

* DIFFERENTIAL KICK
alterparam kdm = 35u
reset
tran 2p 100n 0 2p
let vd = v(xdut.d_p) - v(xdut.d_n)
wrdata startup_dm.dat vd
destroy all

* COMMON-MODE KICK
alterparam kdm = 0
alterparam kcm = 70u
reset
tran 2p 20n 0 2p
let vd = v(xdut.d_p) - v(xdut.d_n)
let vc = (v(xdut.d_p) + v(xdut.d_n)) / 2
let vc = vc - vc[0]
wrdata startup_cm.dat vd vc
destroy all

* ONE-SIDED KICK
alterparam kcm = 0
alterparam kone = 70u
reset
tran 2p 100n 0 2p
let vd = v(xdut.d_p) - v(xdut.d_n)
let vc = (v(xdut.d_p) + v(xdut.d_n)) / 2
let vc = vc - vc[0]
wrdata startup_one.dat vd vc
.endc
.end
