kowhai-tank gate oxide over a supply step
.include ../cells/kowhai_vco.spice
.include fixture.spice
.param band=3 vtune=1.4 vsup={vdd_low}
.param bit0={band-2*floor(band/2)} bit1={floor(band/2)}

* SUPPLY STEP
* From vdd_low to vdd_high in 1 ns at 20 ns, with the amplitude loop held at
* its value for vdd_low, which it cannot follow within the record
.param step_up={vdd_high-vdd_low} step_at=20n

* START KICK
* 0.2 pC across the tank, so the core has settled well before the step
Ikick xdut.d_n xdut.d_p pulse(0 2m 0.1n 20p 20p 100p)

.control
set wr_singlescale
set wr_vecnames
.include loop_preset.inc
save xdut.d_p xdut.d_n xdut.pd_p xdut.pd_n xdut.g_p xdut.g_n xdut.s vtune vdd out_p out_n
+ xdut.xtank.a0 xdut.xtank.c0 xdut.xtank.on0 xdut.xtank.a1 xdut.xtank.c1 xdut.xtank.on1
+ xdut.xbuf.gp xdut.xbuf.gn
reset
.include rf_losses.inc
* 80 points a cycle, which takes each peak to within 0.1%
tran 5p 1.02u 0 5p
let vd = v(xdut.d_p) - v(xdut.d_n)
let supply = v(vdd)

* PAIR AND VARACTOR OXIDE
let vox_pair_gs_p = v(xdut.s) - v(xdut.g_p)
let vox_pair_gs_n = v(xdut.s) - v(xdut.g_n)
let vox_pair_gd_p = v(xdut.g_p) - v(xdut.pd_p)
let vox_pair_gd_n = v(xdut.g_n) - v(xdut.pd_n)
let vox_var_p = v(vtune) - v(xdut.d_p)
let vox_var_n = v(vtune) - v(xdut.d_n)

* BANK SWITCH OXIDE
let vox_sw_gd0 = v(xdut.xtank.on0) - v(xdut.xtank.a0)
let vox_sw_gs0 = v(xdut.xtank.on0) - v(xdut.xtank.c0)
let vox_sw_gd1 = v(xdut.xtank.on1) - v(xdut.xtank.a1)
let vox_sw_gs1 = v(xdut.xtank.on1) - v(xdut.xtank.c1)

* BUFFER OXIDE
let vox_buf_gd_p = v(out_n) - v(xdut.xbuf.gp)
let vox_buf_gd_n = v(out_p) - v(xdut.xbuf.gn)
let vox_buf_gs_p = v(xdut.xbuf.gp)
let vox_buf_gs_n = v(xdut.xbuf.gn)

wrdata supply_step.dat vd supply vox_pair_gs_p vox_pair_gs_n vox_pair_gd_p vox_pair_gd_n vox_var_p vox_var_n
+ vox_sw_gd0 vox_sw_gs0 vox_sw_gd1 vox_sw_gs1 vox_buf_gd_p vox_buf_gd_n vox_buf_gs_p vox_buf_gs_n
.endc
.end
