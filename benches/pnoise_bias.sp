kowhai-tank bias-node noise at the loop's regulated operating point
.include ../cells/kowhai_vco.spice
.include fixture.spice
.param vsup={vdd}
.param bit0={band-2*floor(band/2)} bit1={floor(band/2)}
* POINTS

* LOOP HELD AT ITS PRESET
* The operating point has no oscillation, so the amplitude loop would sit at
* the top of its range. A 1 H choke to the preset that pnoise_loop found holds
* its integrator there at DC and is open at 1 MHz, so the integrator's own
* noise still reaches the core. The error amplifier stays unbalanced, since
* its detector sees no swing.
Lhold xdut.xloop.vc vc_hold 1
Vhold vc_hold 0 {vc_preset}

* NOISE INPUTS
* Iacref carries the filter transfer from the reference input to the tail
* gate. The tail's own noise is a current into s, and Iacs refers s's noise to
* a current.
Iacref iref 0 dc 0 ac 1
Iacs 0 xdut.s dc 0 ac 1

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

.include rf_losses.inc

* TAIL GATE FILTER
ac dec 1 1 1meg
let filter = mag(v(xdut.xtail.gt)) / mag(v(iref))
wrdata pnoise_filter.dat filter
destroy all

* BIAS-NODE NOISE
* Every device's share too, so that the loop's own can be told apart
noise v(xdut.xtail.gt) iacref lin 3 0.99meg 1.01meg 1
setplot previous
wrdata pnoise_vn_gt.dat all
destroy all
noise v(xdut.ct) iacref lin 3 0.99meg 1.01meg
setplot previous
let vn = onoise_spectrum
wrdata pnoise_vn_ct.dat vn
destroy all
noise v(iref) iacref lin 3 0.99meg 1.01meg
setplot previous
let vn = onoise_spectrum
wrdata pnoise_vn_ref.dat vn
destroy all
noise v(buf_mean) iacref lin 3 0.99meg 1.01meg
setplot previous
let vn = onoise_spectrum
wrdata pnoise_vn_buf.dat vn
destroy all

* TAIL NOISE AT S
* Every device's share of s's noise, so that the tail's own can be summed
noise v(xdut.s) iacs lin 3 0.99meg 1.01meg 1
setplot previous
wrdata pnoise_vn_s.dat all
destroy all
.endc
.end
