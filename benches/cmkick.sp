kowhai-tank decay of a common-mode kick
.include ../cells/kowhai_vco.spice
.include fixture.spice
.param band=1 vtune=0.8 vsup={vdd}
.param bit0={band-2*floor(band/2)} bit1={floor(band/2)}

* KICK AT 1 NS
* 70 uA for 120 ps into each side moves both by about 10 mV
Ikcp 0 xdut.d_p pulse(0 70u 1n 20p 20p 100p)
Ikcn 0 xdut.d_n pulse(0 70u 1n 20p 20p 100p)

.control
set wr_singlescale
set wr_vecnames
save xdut.d_p xdut.d_n
.include loop_preset.inc
reset
.include rf_losses.inc
tran 4p 20n 0 4p
let vd = v(xdut.d_p) - v(xdut.d_n)
let vc = (v(xdut.d_p) + v(xdut.d_n)) / 2
let vc = vc - vc[0]
wrdata startup_cm.dat vd vc
.endc
.end
