kowhai-tank start-up after a differential kick
.include ../cells/kowhai_vco.spice
.include fixture.spice
.param band=1 vtune=0.8 vsup={vdd}
.param bit0={band-2*floor(band/2)} bit1={floor(band/2)}

* KICK AT 1 NS
* 35 uA for 120 ps moves each side of the 0.8 pF tank by about 5 mV, so the
* differential kick is 10 mV
Ikdm xdut.d_n xdut.d_p pulse(0 35u 1n 20p 20p 100p)

.control
set wr_singlescale
set wr_vecnames
save xdut.d_p xdut.d_n
.include loop_preset.inc
reset
.include rf_losses.inc
tran 4p 100n 0 4p
let vd = v(xdut.d_p) - v(xdut.d_n)
wrdata startup_dm.dat vd
.endc
.end
