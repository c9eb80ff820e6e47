kowhai-tank closed loop: amplitude and bias-node sensitivities of the phase noise
.include ../cells/kowhai_vco.spice
.include fixture.spice
.param vsup={vdd}
.param bit0={band-2*floor(band/2)} bit1={floor(band/2)}
.param step_ct=0 step_ref=0 step_s=0 step_buf=0

* CLOSED LOOP KICK
Ikick xdut.d_n xdut.d_p pulse(0 2m 0.1n 20p 20p 100p)

* BIAS-NODE STEPS
* Each current moves its node by about 10 mV at typical. The step on iref
* moves the tail gate too, and one run gives both sensitivities. The loop's
* integrator stays at its preset over each run, as it does at 1 MHz. The
* tail's own noise is a current into s, so s takes a step of current.
Istct xdut.ct 0 dc {step_ct}
Istbp xdut.xbuf.gp 0 dc {step_buf}
Istbn xdut.xbuf.gn 0 dc {step_buf}
Istref iref 0 dc {step_ref}
Ists 0 xdut.s dc {step_s}

* BUFFER GATES
* A common step of both gates moves the buffer's input capacitance and so the
* frequency, so their mean is the node of this term. The gates' own feeds add
* half their noise power to the mean, ibuf all of its own.
Ebh buf_half 0 xdut.xbuf.gp 0 0.5
Ebm buf_mean buf_half xdut.xbuf.gn 0 0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* AMPLITUDE AND BIAS-NODE STEPS
* The same time step in every run, so that the frequency differences hold
save xdut.d_p xdut.d_n xdut.xtail.gt xdut.ct iref xdut.s buf_mean
.include loop_preset.inc
reset
.include rf_losses.inc
tran 4p 34n 0 4p
let vd = v(xdut.d_p) - v(xdut.d_n)
let v_gt = v(xdut.xtail.gt)
let v_ct = v(xdut.ct)
let v_ref = v(iref)
let v_s = v(xdut.s)
let v_buf = v(buf_mean)
let i_s = 0 * v_s
wrdata pnoise_tran_nominal.dat vd v_gt v_ct v_ref v_s v_buf i_s
destroy all

alterparam step_ref = 10u
reset
.include rf_losses.inc
tran 4p 34n 0 4p
let vd = v(xdut.d_p) - v(xdut.d_n)
let v_gt = v(xdut.xtail.gt)
let v_ct = v(xdut.ct)
let v_ref = v(iref)
let v_s = v(xdut.s)
let v_buf = v(buf_mean)
wrdata pnoise_tran_ref.dat vd v_gt v_ct v_ref v_s v_buf
destroy all

alterparam step_ref = 0
alterparam step_ct = 0.27u
reset
.include rf_losses.inc
tran 4p 34n 0 4p
let vd = v(xdut.d_p) - v(xdut.d_n)
let v_gt = v(xdut.xtail.gt)
let v_ct = v(xdut.ct)
let v_ref = v(iref)
let v_s = v(xdut.s)
let v_buf = v(buf_mean)
wrdata pnoise_tran_ct.dat vd v_gt v_ct v_ref v_s v_buf
destroy all

alterparam step_ct = 0
alterparam step_s = 50u
reset
.include rf_losses.inc
tran 4p 34n 0 4p
let vd = v(xdut.d_p) - v(xdut.d_n)
let v_gt = v(xdut.xtail.gt)
let v_ct = v(xdut.ct)
let v_ref = v(iref)
let v_s = v(xdut.s)
let v_buf = v(buf_mean)
let i_s = 0 * v_s + 50u
wrdata pnoise_tran_s.dat vd v_gt v_ct v_ref v_s v_buf i_s
destroy all

alterparam step_s = 0
alterparam step_buf = 0.5u
reset
.include rf_losses.inc
tran 4p 34n 0 4p
let vd = v(xdut.d_p) - v(xdut.d_n)
let v_gt = v(xdut.xtail.gt)
let v_ct = v(xdut.ct)
let v_ref = v(iref)
let v_s = v(xdut.s)
let v_buf = v(buf_mean)
wrdata pnoise_tran_buf.dat vd v_gt v_ct v_ref v_s v_buf
.endc
.end
