kowhai-tank amplitude loop: detector and error amplifier, vc held
.param freq=2.5e9 vhold=0.35 amp=0.47

* SUPPLY AND REFERENCE
* 0.25 V held over twenty res_high_po units in parallel (2.5 kOhm), each the
* block's own setpoint unit, so the bench's V/R tracks the block's resistors
Vdd vdd 0 {vdd}
Vrref rref 0 0.25
Bop rgate 0 v = 0.9 + 0.9*tanh(1000*(v(rref) - v(rtop)))
XNREF iref rgate rtop 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XRREF rtop 0 0 sky130_fd_pr__res_high_po w=0.35 l=49.2 m=20 mult=20

* TAIL MIRROR INPUT
Vim imset 0 0.5
Vimm imset im 0

* TANK DRAINS
* antiphase sinusoids through 5 Ohm on a common level that the DC sweep moves
Vcm cm 0 0
Vdp dpset cm sin(0 {amp} {freq})
Rdp dpset d_p 5
Vdn dnset cm sin(0 {-amp} {freq})
Rdn dnset d_n 5

xloop vdd 0 iref im d_p d_n amp_loop

* INTEGRATOR HELD
Vhold holdset 0 {vhold}
Vholdm holdset xloop.vc 0

.control
save xloop.sense xloop.setp xloop.det vholdm#branch

* ERROR AMPLIFIER OFFSET
* Both drains at one DC level, swept through the point where the error
* amplifier's output current into the held vc crosses zero
dc vcm -0.9 -0.1 0.002
let err = v(xloop.sense) - v(xloop.setp)
meas dc ota_os find err when i(vholdm)=0

* DETECTOR AT THREE AMPLITUDES
* sense settles through the setpoint resistor in about 40 ns
alterparam amp = 0.40
reset
tran 5p 300n 0 5p
let err = v(xloop.sense) - v(xloop.setp)
meas tran err_lo avg err from=200n to=300n

alterparam amp = 0.47
reset
tran 5p 300n 0 5p
let err = v(xloop.sense) - v(xloop.setp)
let drop = v(xloop.sense) - v(xloop.det)
meas tran err_mid avg err from=200n to=300n
meas tran vset_mid avg drop from=200n to=300n

alterparam amp = 0.55
reset
tran 5p 300n 0 5p
let err = v(xloop.sense) - v(xloop.setp)
meas tran err_hi avg err from=200n to=300n

* FIGURES
* The loop holds the amplitude at which the detector's error equals the
* error amplifier's offset, found on the segment that brackets it.
let det_err_040_mv = tran1.err_lo*1e3
let det_err_047_mv = tran2.err_mid*1e3
let det_err_055_mv = tran3.err_hi*1e3
let det_gain = (tran3.err_hi - tran1.err_lo)/0.15
let setpoint_v = tran2.vset_mid
let offset_mv = dc1.ota_os*1e3
if tran2.err_mid > dc1.ota_os
  let a_reg_v = 0.47 + (dc1.ota_os - tran2.err_mid)*0.08/(tran3.err_hi - tran2.err_mid)
else
  let a_reg_v = 0.40 + (dc1.ota_os - tran1.err_lo)*0.07/(tran2.err_mid - tran1.err_lo)
end
print det_err_040_mv det_err_047_mv det_err_055_mv det_gain setpoint_v offset_mv a_reg_v
.endc
.end
