kowhai-tank open loop: tank impedance, secondary resonance and tank noise
.include ../cells/kowhai_vco.spice
.param vsup={vdd}
.param bit0={band-2*floor(band/2)} bit1={floor(band/2)}

* OPEN LOOP
* The core of kowhai_vco with the pair's gates held at the centre-tap bias and
* the secondary loaded by a replica pair, so the tank keeps its loading.
Vddo o_sup 0 {vsup}
Rddo o_sup o_vdd 1
Irefo o_iref 0 100u
Vto o_vtset 0 {vtune}
Rto o_vtset o_vtune 1k
Cto o_vtune 0 10p
Vb0o o_b0 0 {bit0*vsup}
Vb1o o_b1 0 {bit1*vsup}
Copo o_out_p 0 50f
Cono o_out_n 0 50f
xtailo o_vdd o_iref o_ts o_b0 o_b1 o_ibuf o_ct 0 tail
xpairo o_pd_p o_pd_n o_gb_p o_gb_n o_s pair
xbiaso o_vdd 0 o_ct gate_bias
xtanko o_d_p o_d_n o_vtune o_b0 o_b1 o_vdd 0 tank
xbufo o_d_p o_d_n o_out_p o_out_n o_ibuf o_vdd 0 buffer
xtro o_d_p o_d_n o_g_p o_g_n o_ct 0 transformer
xrouteo o_pd_p o_pd_n o_d_p o_d_n o_g_p o_g_n o_pg_p o_pg_n o_ts o_s 0 wire_route
xwbiaso o_ct 0 wire_gate_bias
* The amplitude loop loads the drains as in the top. Its im goes to a bench
* source, so the tail keeps the 100 uA above.
Ilrefo o_lref 0 100u
Vlimo o_lim 0 0.5
xloopo o_vdd 0 o_lref o_lim o_d_p o_d_n amp_loop

* LOOP BREAK
Ectb o_ctb 0 o_ct 0 1
Vgp o_gb_p o_ctb dc 0 ac 0
Vgn o_gb_n o_ctb dc 0 ac 0
Esrep o_srep 0 o_s 0 1
xrepo 0 0 o_pg_p o_pg_n o_srep pair
Idrive o_d_n o_d_p dc 0 ac 1

* SECONDARY ALONE
* primary open, gates loaded by a replica at their bias
Esct s_ct 0 o_ct 0 1
xtrs s_d_p s_d_n s_g_p s_g_n s_ct 0 transformer
xreps 0 0 s_g_p s_g_n o_srep pair
Isec s_g_n s_g_p dc 0 ac 1

* PRIMARY WITH GATE-LOADED SECONDARY, NO TANK
Elct l_ct 0 o_ct 0 1
xtrl l_d_p l_d_n l_g_p l_g_n l_ct 0 transformer
xrepl 0 0 l_g_p l_g_n o_srep pair
Ileff l_d_n l_d_p dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* RF LOSSES
* as in rf_losses.inc, on the open-loop core and the replica pairs that load
* its secondaries. rgate_on counts the core's pair and varactors.
alter @m.xpairo.xm1.msky130_fd_pr__pfet_01v8[rgatemod]=3
alter @m.xpairo.xm2.msky130_fd_pr__pfet_01v8[rgatemod]=3
alter @m.xtanko.xv1.msky130_fd_pr__pfet_01v8[rgatemod]=3
alter @m.xtanko.xv2.msky130_fd_pr__pfet_01v8[rgatemod]=3
alter @m.xrepo.xm1.msky130_fd_pr__pfet_01v8[rgatemod]=3
alter @m.xrepo.xm2.msky130_fd_pr__pfet_01v8[rgatemod]=3
alter @m.xreps.xm1.msky130_fd_pr__pfet_01v8[rgatemod]=3
alter @m.xreps.xm2.msky130_fd_pr__pfet_01v8[rgatemod]=3
alter @m.xrepl.xm1.msky130_fd_pr__pfet_01v8[rgatemod]=3
alter @m.xrepl.xm2.msky130_fd_pr__pfet_01v8[rgatemod]=3
let rgate_on = (@m.xpairo.xm1.msky130_fd_pr__pfet_01v8[rgatemod]
+ + @m.xpairo.xm2.msky130_fd_pr__pfet_01v8[rgatemod]
+ + @m.xtanko.xv1.msky130_fd_pr__pfet_01v8[rgatemod]
+ + @m.xtanko.xv2.msky130_fd_pr__pfet_01v8[rgatemod]) / 3
print rgate_on

* IMPEDANCES
ac lin 1001 1g 6g
let zd = mag(v(o_d_p) - v(o_d_n))
wrdata pnoise_ac.dat zd
let lr = real(v(l_d_p) - v(l_d_n)) / 2
let li = imag(v(l_d_p) - v(l_d_n)) / 2
wrdata pnoise_leff.dat lr li

* SECONDARY RESONANCE
ac lin 1101 1g 12g
let zs = mag(v(s_g_p) - v(s_g_n))
wrdata pnoise_sec.dat zs

* TANK NOISE
noise v(o_d_p, o_d_n) vgp lin 1001 1g 6g
setplot previous
let onoise = onoise_spectrum
wrdata pnoise_noise.dat onoise
.endc
.end
