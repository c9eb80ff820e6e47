kowhai-tank amplitude loop closed from a supply ramp
.include ../cells/kowhai_vco.spice
.include fixture.spice
.param band=3 vtune=1.4 vsup={vdd} tstop=120u
.param bit0={band-2*floor(band/2)} bit1={floor(band/2)}

* TANK NOISE
* seeded, as in the ramp bench, over the whole record
Inoise 0 xdut.d_p trrandom(2 1n 0 0.13u 0)

* RECORD LENGTH
* read back as a voltage, since the control block cannot read a parameter
Vtstop tstop_node 0 {tstop}

* ENVELOPE
* the mean of |d_p - d_n| times pi/4 is the amplitude a side of a sinusoid
Benvin envin 0 v = abs(v(xdut.d_p) - v(xdut.d_n))*0.785398
Renv envin env 1k
Cenv env 0 50p

* VARACTOR OXIDE
* vtune - v(d) at the deeper trough; the loop holds that trough
Boxin oxin 0 v = v(vtune) - min(v(xdut.d_p), v(xdut.d_n))

.control
* SUPPLY RAMP
* The supply and bits ramp from 0 V over 1 us with the integrator at 0 V.
* Steps of 20 ps carry the carrier all through, which the detector needs;
* against 2 ps they read the amplitude 0.6% high. The loop settles in about
* 50 us at band 3, vtune 1.4 V, and the record runs to 120 us unless tstop
* sets it longer.
op
let record_end = v(tstop_node)
let window_start = record_end - 10u
set record_end = "$&record_end"
set window_start = "$&window_start"
destroy all
alterparam ramp0 = 0
reset
.include rf_losses.inc
* reset drops a save list, so it comes after, or every node is kept
save env oxin vtune xdut.xloop.vc xdut.im
tran 20p $record_end 0 20p

* FIGURES
meas tran loop_amp_v avg env from=$window_start to=$record_end
meas tran loop_vc_v avg v(xdut.xloop.vc) from=$window_start to=$record_end
meas tran loop_im_v avg v(xdut.im) from=$window_start to=$record_end
meas tran vox_peak_v max v(oxin)
meas tran vox_settled_v max v(oxin) from=$window_start to=$record_end
meas tran vtune_v avg v(vtune) from=$window_start to=$record_end
let trough_v = vox_settled_v - vtune_v
meas tran amp_peak_v max env
let deviation = abs(env/loop_amp_v - 1)
meas tran t_settle when deviation=0.02 cross=last
let t_settle_us = t_settle*1e6
print loop_amp_v trough_v loop_vc_v loop_im_v vox_peak_v vox_settled_v amp_peak_v t_settle_us
let overshoot_pct = 100 * (amp_peak_v / loop_amp_v - 1)
echo "amp_settled_v = $&loop_amp_v" > loop_figures.txt
echo "amp_peak_v = $&amp_peak_v" >> loop_figures.txt
echo "overshoot_pct = $&overshoot_pct" >> loop_figures.txt
echo "vox_peak_v = $&vox_peak_v" >> loop_figures.txt
echo "settle_us = $&t_settle_us" >> loop_figures.txt

* TRAJECTORY
* every 10 us, as text with no equals sign so that it is not read as a figure
* The last is read 1 ns before the end, which a find at the end itself can
* miss by rounding.
let t_at = 10u
while t_at le $record_end + 1n
  let t_read = min(t_at, $record_end - 1n)
  set t_at = "$&t_at"
  set t_read = "$&t_read"
  meas tran env_at find env at=$t_read
  meas tran vc_at find v(xdut.xloop.vc) at=$t_read
  echo "trajectory at $t_at s: amplitude $&env_at V, vc $&vc_at V"
  let t_at = $t_at + 10u
end
.endc
.end
