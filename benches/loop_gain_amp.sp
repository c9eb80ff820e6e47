kowhai-tank amplitude loop: detector, error amplifier and integrator by .ac
.param vcset=0.3

* SUPPLY AND REFERENCE
* as the fixture draws the reference
Vdd vdd 0 {vdd}
Vrref rref 0 0.25
Bop rgate 0 v = 0.9 + 0.9*tanh(1000*(v(rref) - v(rtop)))
XNREF iref rgate rtop 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XRREF rtop 0 0 sky130_fd_pr__res_high_po w=0.35 l=49.2 m=20 mult=20

* TAIL MIRROR INPUT
Vim im 0 0.5

* TANK DRAINS
* One DC level on both drains stands in for the troughs. Its small signal
* moves det, and sense behind the setpoint resistor.
Vcm cm 0 dc -0.45 ac 1
Rdp cm d_p 5
Rdn cm d_n 5

xloop vdd 0 iref im d_p d_n amp_loop

* INTEGRATOR HELD AT DC
* 1 GH from vc to a bench source, a short at DC and open at the loop's
* frequencies
Vvc vcdc 0 {vcset}
Lvc vcdc xloop.vc 1G

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* BALANCE
* the drains' level at which the error amplifier's output current is zero
dc vcm -0.9 -0.1 0.001
meas dc amp_balance when vvc#branch=0
alter vcm dc = $&amp_balance
op

ac dec 20 1 1g
let amp_re = real(v(xloop.vc) / v(xloop.sense))
let amp_im = imag(v(xloop.vc) / v(xloop.sense))
let det_re = real(v(xloop.sense) / v(cm))
let det_im = imag(v(xloop.sense) / v(cm))
wrdata loop_gain_amp.dat amp_re amp_im det_re det_im
.endc
.end
