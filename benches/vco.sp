kowhai-tank frequency, pushing and power
.include ../cells/kowhai_vco.spice
.include fixture.spice
.param band=1 vtune=0.8 supply=0
.param vnominal={vdd}
.param vsup={supply==0 ? vnominal : (supply==1 ? vdd_low : vdd_high)}
.param bit0={band-2*floor(band/2)} bit1={floor(band/2)}

* START KICK
* 0.2 pC across the tank puts it near its final amplitude within a few cycles
Ikick xdut.d_n xdut.d_p pulse(0 2m 0.1n 20p 20p 100p)

.control
set wr_singlescale
set wr_vecnames
save xdut.d_p xdut.d_n vdd#branch viref#branch

* EVERY BAND AT NOMINAL SUPPLY
let best = 1
let error = 1e12
foreach b 0 1 2 3
  alterparam band = $b
  .include loop_preset.inc
  reset
  .include rf_losses.inc
  tran 4p 40n 0 4p
  let vd = v(xdut.d_p) - v(xdut.d_n)
  let ivdd = -i(vdd)
  let iref = i(viref)
  wrdata vco_b{$b}.dat vd ivdd iref
  * A dead core has no crossings, and a failed measure keeps the old value,
  * so the pick starts from a frequency far from any band. The measures print
  * into a file of their own, since ta and tb are not results.
  let ta = 0
  let tb = 1
  meas tran ta when vd=0 rise=30 > vco_pick.txt
  meas tran tb when vd=0 rise=80 > vco_pick.txt
  let fb = 50 / (tb - ta)
  if abs(fb - 2.5e9) < error
    let error = abs(fb - 2.5e9)
    let best = $b
  end
  destroy all
end

* NEAREST BAND AT BOTH SUPPLY ENDS
* The pick is a rough one from 50 cycles, and the post script checks it. The
* buffer's load drop is kept, since its stage current's change with the supply
* costs pushing.
echo $&best > vco_push_band.txt
save xdut.d_p xdut.d_n vdd out_p out_n
alterparam band = $&best
alterparam supply = 1
.include loop_preset.inc
reset
.include rf_losses.inc
tran 4p 40n 0 4p
let vd = v(xdut.d_p) - v(xdut.d_n)
let vdrop = v(vdd) - (v(out_p) + v(out_n)) / 2
wrdata vco_push_low.dat vd vdrop
destroy all
alterparam supply = 2
.include loop_preset.inc
reset
.include rf_losses.inc
tran 4p 40n 0 4p
let vd = v(xdut.d_p) - v(xdut.d_n)
let vdrop = v(vdd) - (v(out_p) + v(out_n)) / 2
wrdata vco_push_high.dat vd vdrop
.endc
.end
