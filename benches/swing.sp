kowhai-tank buffer swing and device stress
.include ../cells/kowhai_vco.spice
.include fixture.spice
.param band=1 vtune=0.8 vsup={vdd}
.param bit0={band-2*floor(band/2)} bit1={floor(band/2)}

* KICK AT 1 NS
* 10 mV differential, so the start-up overshoot is in the peaks
Ikdm xdut.d_n xdut.d_p pulse(0 35u 1n 20p 20p 100p)

* PAIR THRESHOLD REPLICA
* A bench copy of one pair device, held at the pair's DC bias by copies of its
* node voltages, gives |Vth|, since device probes do not survive extraction.
* Its own mismatch draw moves |Vth| by under 1 mV at this area.
Ers rep_s 0 xdut.s 0 1
Erg rep_g 0 xdut.ct 0 1
Erd rep_d 0 xdut.pd_p 0 1
XREP rep_d rep_g rep_s rep_s sky130_fd_pr__pfet_01v8 w=8 l=0.26 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=40 mult=40

.control
set wr_singlescale
set wr_vecnames
save xdut.d_p xdut.d_n xdut.pd_p xdut.pd_n xdut.g_p xdut.g_n xdut.s vtune out_p out_n
+ xdut.xtank.a0 xdut.xtank.c0 xdut.xtank.on0 xdut.xtank.a1 xdut.xtank.c1 xdut.xtank.on1
+ xdut.xbuf.gp xdut.xbuf.gn xdut.ibuf

* PAIR THRESHOLD AT THE OPERATING POINT
.include loop_preset.inc
reset
.include rf_losses.inc
op
let vth = abs(@m.xrep.msky130_fd_pr__pfet_01v8[vth])

tran 4p 50n 0 4p
let vd = v(xdut.d_p) - v(xdut.d_n)
let vout = v(out_p) - v(out_n)

* PAIR AND VARACTOR OXIDE
let vox_pair_gs_p = v(xdut.s) - v(xdut.g_p)
let vox_pair_gs_n = v(xdut.s) - v(xdut.g_n)
let vox_pair_gd_p = v(xdut.g_p) - v(xdut.pd_p)
let vox_pair_gd_n = v(xdut.g_n) - v(xdut.pd_n)
let vox_var_p = v(vtune) - v(xdut.d_p)
let vox_var_n = v(vtune) - v(xdut.d_n)

* PAIR DRAIN-SOURCE AND DRAIN-WELL
let vds_p = v(xdut.s) - v(xdut.pd_p)
let vds_n = v(xdut.s) - v(xdut.pd_n)

* BANK SWITCH OXIDE
* Gate to channel only. An on switch holds its channel at the source and drain,
* and its gate-to-substrate voltage is the supply, as for any logic gate.
let vsw_gd0 = v(xdut.xtank.on0) - v(xdut.xtank.a0)
let vsw_gs0 = v(xdut.xtank.on0) - v(xdut.xtank.c0)
let vsw_gd1 = v(xdut.xtank.on1) - v(xdut.xtank.a1)
let vsw_gs1 = v(xdut.xtank.on1) - v(xdut.xtank.c1)

* BUFFER OXIDE
* Sources are on vss. The bias diode's gate sits on its drain.
let vbuf_gd_p = v(out_n) - v(xdut.xbuf.gp)
let vbuf_gd_n = v(out_p) - v(xdut.xbuf.gn)
let vbuf_gs_p = v(xdut.xbuf.gp)
let vbuf_gs_n = v(xdut.xbuf.gn)
let vbuf_diode = v(xdut.ibuf)

* PAIR SATURATION MARGIN
* in saturation while v(g) - v(d) + |Vth| stays above zero
let sat_p = v(xdut.g_p) - v(xdut.pd_p) + op1.vth
let sat_n = v(xdut.g_n) - v(xdut.pd_n) + op1.vth

wrdata swing.dat vd vout vox_pair_gs_p vox_pair_gs_n vox_pair_gd_p vox_pair_gd_n vox_var_p vox_var_n
+ vds_p vds_n vsw_gd0 vsw_gs0 vsw_gd1 vsw_gs1 vbuf_gd_p vbuf_gd_n vbuf_gs_p vbuf_gs_n vbuf_diode sat_p sat_n
.endc
.end
