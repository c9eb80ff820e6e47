kowhai-tank amplitude loop: from the integrator to the tail gate by .ac
.include ../cells/kowhai_vco.spice
.include fixture.spice
.param vsup={vdd}
.param bit0={band-2*floor(band/2)} bit1={floor(band/2)}
* POINTS

* INTEGRATOR DRIVEN
* The actuator, the output mirror, the tail's reference leg and its gate
* filter, from the integrator's node at its regulated value
Vloop vc_drive 0 dc {vc_preset} ac 1
Rloop vc_drive xdut.xloop.vc 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include rf_losses.inc
ac dec 20 1 1g
let path_re = real(v(xdut.xtail.gt))
let path_im = imag(v(xdut.xtail.gt))
wrdata loop_gain_path.dat path_re path_im
.endc
.end
