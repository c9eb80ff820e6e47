kowhai-tank amplitude loop: the sink's current into im at both ends of vc
.param vcfrac=0

* SUPPLY AND REFERENCE
* The bench draws the pin's 100 uA itself, so the figures are ratios to iref
* and leave out the spread of the chip's reference.
Vdd vdd 0 {vdd}
Iref iref 0 100u

* TAIL MIRROR INPUT
Vim imset 0 0.5
Vimm imset im 0

* TANK DRAINS
* The transformer's centre tap holds both drains at 0 V.
Vdp d_p 0 0
Vdn d_n 0 0

xdut vdd 0 iref im d_p d_n amp_loop

* INTEGRATOR HELD
* at 0 V, the least current, and then at the supply, the most
Vvc vcset 0 {vcfrac*vdd}
Vvcm vcset xdut.vc 0

.control
save vimm#branch
op
let sink_base = i(vimm) / 100u
print sink_base
destroy all

alterparam vcfrac = 1
reset
op
let sink_most = i(vimm) / 100u
print sink_most
.endc
.end
