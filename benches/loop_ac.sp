kowhai-tank amplitude loop: error amplifier, integrator and actuator by .ac
.param vcset=0.3

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vrref rref 0 0.25
Bop rgate 0 v = 0.9 + 0.9*tanh(1000*(v(rref) - v(rtop)))
XNREF iref rgate rtop 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XRREF rtop 0 0 sky130_fd_pr__res_high_po w=0.35 l=49.2 m=20 mult=20

* TAIL MIRROR INPUT
* held at 0.5 V; Him gives the current into im as a voltage for .noise
Vim imset 0 0.5
Vimm imset im 0
Him imout 0 Vimm 1

* TANK DRAINS
* One DC level on both drains stands in for the troughs, and the small signal
* on it moves det, and so sense, one for one.
Vcm cm 0 dc -0.45 ac 1
Rdp cm d_p 5
Rdn cm d_n 5

xloop vdd 0 iref im d_p d_n amp_loop

* INTEGRATOR HELD AT DC
* 1 GH from vc to a bench source: a short at DC, open at the loop's frequencies
Vvc vcdc 0 {vcset}
Lvc vcdc xloop.vc 1G

.control

* ACTUATOR RANGE
* Each figure is printed in its own analysis's plot.
dc vvc 0 1.4 0.01
let iim = i(vimm)*1e6
meas dc il_min_ua min iim
meas dc il_max_ua max iim
let il_range_ua = il_max_ua - il_min_ua
let gma = deriv(iim)
meas dc gm_act_peak_us max gma
print il_min_ua il_max_ua il_range_ua gm_act_peak_us

* COMPLIANCE
* at the most current, the im voltage where the sink has lost 5%
alter vvc dc = 1.4
dc vim 0.05 0.8 0.005
let iim = i(vimm)*1e6
meas dc i_full find iim at=0.8
let i_knee = 0.95*i_full
meas dc im_knee_v when iim=i_knee
print im_knee_v

* BALANCE
* the drains' level at which the error amplifier's output is zero
alter vvc dc = 0.3
dc vcm -0.8 -0.2 0.001
meas dc vcm0 when vvc#branch=0
alter vcm dc = $&vcm0
op

* INTEGRATOR AND ACTUATOR
ac dec 20 1 100meg
let mag = abs(v(xloop.vc)/v(xloop.sense))
meas ac f_unity when mag=1
let f_unity_khz = f_unity/1e3
let gm_act = abs(imout/v(xloop.vc))*1e6
meas ac gm_act_us find gm_act at=100

* CROSSOVER ESTIMATE
* 3.85 kOhm is the amplitude a side per ampere into im, 350 Ohm of the tank
* times the tail's mirror ratio of 11, and 0.88 is the detector's gain.
let loopgain = abs(imout/v(xloop.sense))*3.85e3*0.88
meas ac f_cross when loopgain=1
let f_cross_khz = f_cross/1e3
print f_unity_khz gm_act_us f_cross_khz

* NOISE INTO IM
noise v(imout) vcm dec 10 1k 10meg
* 1 MHz is the 31st point of the sweep
setplot previous
let inoise_1mhz_pa = onoise_spectrum[30]*1e12
let noise_f_check = frequency[30]
print inoise_1mhz_pa noise_f_check
.endc
.end
