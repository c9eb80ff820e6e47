kowhai-tank pushing of every band at one tuning voltage
.include ../cells/kowhai_vco.spice
.include fixture.spice
.param band=1 vtune=0.8 supply=0
.param vnominal={vdd}
.param vsup={supply==0 ? vnominal : (supply==1 ? vdd_low : vdd_high)}
.param bit0={band-2*floor(band/2)} bit1={floor(band/2)}

* START KICK
Ikick xdut.d_n xdut.d_p pulse(0 2m 0.1n 20p 20p 100p)

.control
set wr_singlescale
set wr_vecnames
save xdut.d_p xdut.d_n

* BOTH SUPPLY ENDS OF EVERY BAND
* The same time step in every run, so that the two ends' frequencies compare
foreach b 0 1 2 3
  alterparam band = $b
  alterparam supply = 1
  .include loop_preset.inc
  reset
  .include rf_losses.inc
  tran 4p 40n 0 4p
  let vd = v(xdut.d_p) - v(xdut.d_n)
  wrdata pushing_b{$b}_low.dat vd
  destroy all
  alterparam supply = 2
  .include loop_preset.inc
  reset
  .include rf_losses.inc
  tran 4p 40n 0 4p
  let vd = v(xdut.d_p) - v(xdut.d_n)
  wrdata pushing_b{$b}_high.dat vd
  destroy all
end
.endc
.end
