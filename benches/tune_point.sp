kowhai-tank frequency of every band at one tuning voltage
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

* EVERY BAND
foreach b 0 1 2 3
  alterparam band = $b
  .include loop_preset.inc
  reset
  .include rf_losses.inc
  tran 4p 40n 0 4p
  let vd = v(xdut.d_p) - v(xdut.d_n)
  wrdata tune_point_b{$b}.dat vd
  destroy all
end
.endc
.end
