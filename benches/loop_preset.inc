* LOOP PRESET
* The amplitude loop settles over tens of microseconds, far longer than a
* kick run, so each kick run starts with the loop's integrator held at its
* regulated value and the detector where it sits at regulation. The error
* amplifier's input sense follows the detector through the setpoint resistor
* with about 30 ns of lag, so the error is taken as det plus the resistor's
* drop, less setp, averaged over the end of a short run with a strong kick.
* The drop is read at an operating point with the supply lifted by 0.4 V,
* since without oscillation det sits high and at 1.62 V the setpoint current's
* cascode leaves saturation. The amplitude rises about 1.5 V a volt of vc
* between 0 and 0.6 V, and the loop regulates with vc between about 0.05 and
* 0.6 V over the corners. Presets at 0.15 and 0.45 V give the error's slope
* (about -1.3 V a volt), a third at their secant is run longer and refines it,
* and a fourth secant, against whichever first point lies across zero from the
* third, sets the preset that the bench's own run takes. A slope flatter than
* -0.05 V a volt (no oscillation, or the actuator at either end of its range)
* moves the next preset 0.3 V towards the side that helps. Presets stay
* between 0 and 0.9 V. The measures print into a file of their own. The
* deck's own save list comes first, and the nodes below are added to it.
save xdut.xloop.sense xdut.xloop.setp xdut.xloop.det
alterparam lift = 0.4
reset
op
let preset_drop = v(xdut.xloop.sense) - v(xdut.xloop.det)
let preset_setp = v(xdut.xloop.setp)
let preset_det = preset_setp - preset_drop
set preset_drop = "$&preset_drop"
set preset_setp = "$&preset_setp"
set preset_det = "$&preset_det"
destroy all
alterparam lift = 0
alterparam sense_preset = $preset_setp
alterparam det_preset = $preset_det
set preset_a = 0.15
set preset_b = 0.45
alterparam preset_kick = 1

alterparam vc_preset = $preset_a
reset
.include rf_losses.inc
tran 8p 24n 0 8p
let preset_error = v(xdut.xloop.det) + $preset_drop - v(xdut.xloop.setp)
meas tran preset_err avg preset_error from=16n to=24n > loop_preset.txt
set preset_err_a = "$&preset_err"
destroy all

alterparam vc_preset = $preset_b
reset
.include rf_losses.inc
tran 8p 24n 0 8p
let preset_error = v(xdut.xloop.det) + $preset_drop - v(xdut.xloop.setp)
meas tran preset_err avg preset_error from=16n to=24n > loop_preset.txt
set preset_err_b = "$&preset_err"
destroy all

* SECANT
* The error falls as vc rises.
let preset_slope = ($preset_err_b - $preset_err_a) / ($preset_b - $preset_a)
let preset_c = $preset_b + 0.3
if $preset_err_b lt 0
  let preset_c = $preset_a - 0.3
end
if preset_slope lt -0.05
  let preset_c = $preset_b - $preset_err_b / preset_slope
end
if preset_c gt 0.9
  let preset_c = 0.9
end
if preset_c lt 0
  let preset_c = 0
end
set preset_c = "$&preset_c"
destroy all

alterparam vc_preset = $preset_c
reset
.include rf_losses.inc
tran 5p 48n 0 5p
let preset_error = v(xdut.xloop.det) + $preset_drop - v(xdut.xloop.setp)
meas tran preset_err avg preset_error from=40n to=48n > loop_preset.txt
set preset_err_c = "$&preset_err"
destroy all

* The partner of the third point lies across zero from it where one does.
set preset_p = $preset_b
set preset_err_p = $preset_err_b
let preset_cross = $preset_err_a * $preset_err_c
if preset_cross lt 0
  set preset_p = $preset_a
  set preset_err_p = $preset_err_a
end
let preset_slope = ($preset_err_c - $preset_err_p) / ($preset_c - $preset_p + 1e-9)
let preset_d = $preset_c
if preset_slope lt -0.05
  let preset_d = $preset_c - $preset_err_c / preset_slope
end
if preset_d gt 0.9
  let preset_d = 0.9
end
if preset_d lt 0
  let preset_d = 0
end
set vc_found = "$&preset_d"
destroy all
alterparam preset_kick = 0
alterparam vc_preset = $vc_found
echo "errors $preset_err_a $preset_err_b $preset_err_c V at $preset_a $preset_b $preset_c V" > loop_preset.txt
echo "loop_preset_v = $vc_found"
