kowhai-tank start-up from a supply ramp
.include ../cells/kowhai_vco.spice
.include fixture.spice
.param band=1 vtune=0.8 vsup={vdd}
.param bit0={band-2*floor(band/2)} bit1={floor(band/2)}

* TANK NOISE
* Seeded, so runs repeat. 0.13 uA rms over 500 MHz is the thermal noise of
* 500 Ohm a side. It goes into one drain, so it seeds the common mode too.
Inoise 0 xdut.d_p trrandom(2 1n 119.7u 0.13u 0)

* FINE STEPS
* Breakpoints every 10 ps over the last 0.3 us. The record is linearized onto
* the 10 ps grid, since a breakpoint can repeat a time point.
Vtick tick 0 pulse(0 1 119.7u 10p 10p 10p 40p)
Rtick tick 0 1k

.control
set wr_singlescale
set wr_vecnames
save xdut.d_p xdut.d_n

* SUPPLY RAMP
* Nothing kicks the tank: it must start from the ramp. The amplitude loop
* starts at its least current, under what the core needs to start at the
* three corners, and raises it at 2.9 to 4.2 mV/us of vc. The core starts
* once vc is high enough, some 25 to 35 us after the ramp, and the amplitude
* then rises with vc towards regulation. The steps are 1 ns or less until the
* core oscillates; the tank's noise and the 10 ps steps start at 119.7 us.
* Only the last 100 ns are kept. The loop's own power-up, resolved
* throughout, is make loop-runs.
alterparam ramp0 = 0
reset
.include rf_losses.inc
tran 10p 120u 119.9u 1n
linearize xdut.d_p xdut.d_n
let vd = v(xdut.d_p) - v(xdut.d_n)
wrdata ramp.dat vd
.endc
.end
