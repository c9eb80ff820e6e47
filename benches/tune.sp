kowhai-tank tuning range of every band
.include ../cells/kowhai_vco.spice
.include fixture.spice
.param band=1 vtune=0.8 vsup={vdd}
.param bit0={band-2*floor(band/2)} bit1={floor(band/2)}

* START KICK
Ikick xdut.d_n xdut.d_p pulse(0 2m 0.1n 20p 20p 100p)

.control
set wr_singlescale
set wr_vecnames
save xdut.d_p xdut.d_n

* BOTH TUNING ENDS OF EVERY BAND
* The loop's preset moves by about 20 mV over a band's tuning range, which
* moves the frequency by under 0.1%, so it is searched once a band, at
* vtune 0.8 V.
foreach b 0 1 2 3
  alterparam band = $b
  alterparam vtune = 0.8
  .include loop_preset.inc
  alterparam vtune = 0.2
  reset
  .include rf_losses.inc
  tran 4p 40n 0 4p
  let vd = v(xdut.d_p) - v(xdut.d_n)
  wrdata tune_b{$b}_lo.dat vd
  destroy all
  alterparam vtune = 1.4
  reset
  .include rf_losses.inc
  tran 4p 40n 0 4p
  let vd = v(xdut.d_p) - v(xdut.d_n)
  wrdata tune_b{$b}_hi.dat vd
  destroy all
end
.endc
.end
