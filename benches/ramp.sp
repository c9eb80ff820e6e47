kowhai-tank start-up from a supply ramp
.include ../cells/kowhai_vco.spice
.include fixture.spice
.param band=1 vtune=0.8 vsup={vdd}
.param bit0={band-2*floor(band/2)} bit1={floor(band/2)}

.control
set wr_singlescale
set wr_vecnames
save xdut.d_p xdut.d_n

* SUPPLY RAMP
* Nothing kicks the tank: it must start from the ramp alone. The run goes on
* for 1 us after the ramp, five time constants of the tail gate filter, and
* only the last 100 ns are kept, where the oscillation must have settled.
alterparam ramp0 = 0
reset
tran 5p 2u 1.9u 5p
let vd = v(xdut.d_p) - v(xdut.d_n)
wrdata ramp.dat vd
.endc
.end
