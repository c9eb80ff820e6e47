kowhai-tank bias-node and tail noise from 1 kHz to 100 MHz, generator by generator
.include ../cells/kowhai_vco.spice
.include fixture.spice
.param band=1 vtune=0.8
.param vsup={vdd}
.param bit0={band-2*floor(band/2)} bit1={floor(band/2)}

* LOOP HELD AT ITS PRESET
* As in pnoise's bias-node deck: without oscillation the amplitude loop would
* sit at the top of its range, so a 1 H choke holds its integrator at the
* preset that the search below finds, and is open at the offsets of interest.
Lhold xdut.xloop.vc vc_hold 1
Vhold vc_hold 0 {vc_preset}

* NOISE INPUTS
* As in the closed-loop deck of pnoise: iacref refers the bias nodes' noise,
* iacs refers s's noise to a current into s.
Iacref iref 0 dc 0 ac 1
Iacs 0 xdut.s dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

save xdut.d_p xdut.d_n
.include loop_preset.inc
reset
.include rf_losses.inc

* BIAS NODES
* Every generator is written (the trailing 1), so that each device's 1/f part
* can be told from its thermal part. Index 30 of dec 10 from 1 kHz is 1 MHz.
noise v(xdut.xtail.gt) iacref dec 10 1k 100meg 1
setplot previous
wrdata flicker_gt.dat all
let vn_gt_1mhz_nv = onoise_spectrum[30] * 1e9
print vn_gt_1mhz_nv
destroy all

noise v(xdut.ct) iacref dec 10 1k 100meg 1
setplot previous
wrdata flicker_ct.dat all
let vn_ct_1mhz_nv = onoise_spectrum[30] * 1e9
print vn_ct_1mhz_nv
destroy all

noise v(iref) iacref dec 10 1k 100meg 1
setplot previous
wrdata flicker_ref.dat all
let vn_ref_1mhz_nv = onoise_spectrum[30] * 1e9
print vn_ref_1mhz_nv
destroy all

* PAIR AND TAIL AT S
noise v(xdut.s) iacs dec 10 1k 100meg 1
setplot previous
wrdata flicker_s.dat all
let vn_s_1mhz_nv = onoise_spectrum[30] * 1e9
print vn_s_1mhz_nv
destroy all

* TAIL GATE FILTER
* Iacs is silenced first, so that only the reference input drives gt.
alter iacs acmag=0
ac dec 10 1k 100meg
let filter = mag(v(xdut.xtail.gt)) / mag(v(iref))
wrdata flicker_filter.dat filter
.endc
.end
