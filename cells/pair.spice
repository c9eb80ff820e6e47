.subckt pair d_p d_n g_p g_n s
* core devices, n-wells on s
* L = 0.25 um: at 0.15 um the output resistance (1.6 kOhm) halved the tank's R
* W = 320 um in 32 um fingers: gm near 7 mS per device at 0.6 mA keeps the loop
* gain near 1.5 at slow process and 100 C, where 192 um left 1.2 and 0.28 V a
* side. The 0.43 pF of gate load puts the secondary resonance near 4.8 GHz.
XM1 d_p g_p s s sky130_fd_pr__pfet_01v8 w=320 l=0.25 nf=10 ad=46.4 as=55.68 pd=331.6 ps=398.4
XM2 d_n g_n s s sky130_fd_pr__pfet_01v8 w=320 l=0.25 nf=10 ad=46.4 as=55.68 pd=331.6 ps=398.4

* end dummies, one finger each, tied off to s
XD1 s s s s sky130_fd_pr__pfet_01v8 w=32 l=0.25 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XD2 s s s s sky130_fd_pr__pfet_01v8 w=32 l=0.25 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
.ends pair
