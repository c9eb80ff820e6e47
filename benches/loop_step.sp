kowhai-tank amplitude loop: recovery from a step of the tank's loss
.include ../cells/kowhai_vco.spice
.include fixture.spice
.param band=3 vtune=1.4 vsup={vdd} t_step=5u tstop=100u loss=1 rloss=5k

* TANK LOSS
* 5 kOhm across the tank, about a fifth of its loss, taken away in 10 ns at
* t_step. The loop is preset with the loss on, so the amplitude jumps up when
* it goes, which is the direction that stresses the oxide.
Bloss xdut.d_p xdut.d_n i = v(xdut.d_p, xdut.d_n) / {rloss} * {loss}
+ * (1 - min(max((time - {t_step}) / 10n, 0), 1))
.param bit0={band-2*floor(band/2)} bit1={floor(band/2)}

* START KICK
Ikick xdut.d_n xdut.d_p pulse(0 2m 0.1n 20p 20p 100p)

* ENVELOPE
* the mean of |d_p - d_n| times pi/4 is the amplitude a side of a sinusoid
Benvin envin 0 v = abs(v(xdut.d_p) - v(xdut.d_n))*0.785398
Renv envin env 1k
Cenv env 0 50p

* VARACTOR OXIDE
* vtune - v(d) at the deeper trough
Boxin oxin 0 v = v(vtune) - min(v(xdut.d_p), v(xdut.d_n))

.control
set num_threads=1
save xdut.d_p xdut.d_n
.include loop_preset.inc
reset
.include rf_losses.inc
* reset drops a save list, so it comes after
save env oxin xdut.xloop.vc
* Steps of 20 ps carry the carrier all through, which the detector needs.
tran 20p 100u 0 20p

* FIGURES
meas tran step_amp_before_v avg env from=3u to=5u
meas tran step_amp_after_v avg env from=90u to=100u
meas tran step_amp_peak_v max env from=5u to=100u
meas tran step_vox_peak_v max v(oxin)
let step_overshoot_pct = 100 * (step_amp_peak_v / step_amp_after_v - 1)
let deviation = abs(env / step_amp_after_v - 1)
meas tran t_settle when deviation=0.02 cross=last
let step_settle_us = (t_settle - 5e-6) * 1e6
print step_amp_before_v step_amp_after_v step_amp_peak_v step_overshoot_pct step_vox_peak_v step_settle_us
echo "amp_before_v = $&step_amp_before_v" > loop_figures.txt
echo "amp_settled_v = $&step_amp_after_v" >> loop_figures.txt
echo "amp_peak_v = $&step_amp_peak_v" >> loop_figures.txt
echo "overshoot_pct = $&step_overshoot_pct" >> loop_figures.txt
echo "vox_peak_v = $&step_vox_peak_v" >> loop_figures.txt
echo "settle_us = $&step_settle_us" >> loop_figures.txt
.endc
.end
