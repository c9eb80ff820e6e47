kowhai-tank tail current in each band
.param band=0
.param bit0={band-2*floor(band/2)} bit1={floor(band/2)}

* SUPPLY
Vdd vdd 0 {vdd}

* REFERENCE SINK
* 100 uA drawn out of iref by an nfet_01v8 mirror on its own bench supply, as
* the fixture draws it
Vrsup rsup 0 1.8
Irset rsup rgate 100u
XNRD rgate rgate 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XNRS iref_src rgate 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
Viref iref iref_src 0

* PAIR SOURCE
* The pair holds s near 1.3 V, here through the routing's 2 Ohm.
Vs sset 0 1.3
Rs s sset 2

* CENTRE TAP
* gate_bias gives 0.17 vdd through about 22 kOhm
Vct ctset 0 {0.17*vdd}
Rct ctset ct 22k

* BAND BITS
Vb0 b0set 0 {bit0*vdd}
Rb0 b0set b0 1k
Vb1 b1set 0 {bit1*vdd}
Rb1 b1set b1 1k

* BUFFER BIAS DIODE
Vib ibuf ibuf_d 0
XMD ibuf_d ibuf_d 0 0 sky130_fd_pr__nfet_01v8 w=14 l=0.3 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32

xdut vdd iref s b0 b1 ibuf ct 0 tail

.control
op
let itail_ma = 1000 * i(vs)
let iref_ua = 1e6 * i(viref)
let ibuf_ua = 1e6 * i(vib)
let vgt_v = v(xdut.gt)
print itail_ma iref_ua ibuf_ua vgt_v

* MIRROR RATIO
* Tail current over half the reference for each on finger, 20 to 25 of them.
let fingers = 20 + 2 * v(b0set) / v(vdd) + 3 * v(b1set) / v(vdd)
let ratio_pct = 100 * i(vs) / (i(viref) * fingers / 2)
print ratio_pct
.endc
.end
