kowhai-tank buffer output waveform
.include ../cells/kowhai_vco.spice
.include fixture.spice
.param band=1 vtune=0.8 vsup={vdd}
.param bit0={band-2*floor(band/2)} bit1={floor(band/2)}

* START KICK
Ikick xdut.d_n xdut.d_p pulse(0 2m 0.1n 20p 20p 100p)

.control
set wr_singlescale
set wr_vecnames
save xdut.d_p xdut.d_n out_p out_n

* LAST 30 NS
* Only the end of the record is kept, since the start-up is not plotted and a
* full record is ten times the size.
.include loop_preset.inc
reset
.include rf_losses.inc
tran 4p 60n 30n 4p
let vd = v(xdut.d_p) - v(xdut.d_n)
let outp = v(out_p)
let outn = v(out_n)
wrdata buffer_wave.dat vd outp outn
.endc
.end
