kowhai-tank amplitude loop: error's slope with the integrator's voltage
.include ../cells/kowhai_vco.spice
.include fixture.spice
.param vsup={vdd}
.param bit0={band-2*floor(band/2)} bit1={floor(band/2)}

.control
set num_threads=1
save xdut.d_p xdut.d_n
.include loop_preset.inc

* SLOPE
* Two runs 20 mV either side of the regulated value, the error taken as in
* the preset search, over the end of a run long enough for the detector
let slope_step = 0.02
let slope_lo = $vc_found - slope_step
let slope_hi = $vc_found + slope_step
set slope_lo = "$&slope_lo"
set slope_hi = "$&slope_hi"
alterparam preset_kick = 1

alterparam vc_preset = $slope_lo
reset
.include rf_losses.inc
tran 4p 48n 0 4p
let slope_error = v(xdut.xloop.det) + $preset_drop - v(xdut.xloop.setp)
meas tran slope_err avg slope_error from=40n to=48n > loop_gain.txt
set slope_err_lo = "$&slope_err"
destroy all

alterparam vc_preset = $slope_hi
reset
.include rf_losses.inc
tran 4p 48n 0 4p
let slope_error = v(xdut.xloop.det) + $preset_drop - v(xdut.xloop.setp)
meas tran slope_err avg slope_error from=40n to=48n > loop_gain.txt
set slope_err_hi = "$&slope_err"
destroy all

let loop_slope = ($slope_err_hi - $slope_err_lo) / ($slope_hi - $slope_lo)
print loop_slope
.endc
.end
