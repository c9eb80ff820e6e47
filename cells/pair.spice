.subckt pair d_p d_n g_p g_n s
* core devices, n-wells on s
* L = 0.25 um: at 0.15 um the output resistance (1.6 kOhm) halved the tank's R
* W = 192 um: gm near 7.5 mS at 0.7 mA for a loop gain above 2 at the slow corner,
* with 0.26 pF of gate load that keeps the secondary resonance near 6 GHz
XM1 d_p g_p s s sky130_fd_pr__pfet_01v8 w=192 l=0.25 nf=24 ad=27.84 as=30.16 pd=199 ps=215.5
XM2 d_n g_n s s sky130_fd_pr__pfet_01v8 w=192 l=0.25 nf=24 ad=27.84 as=30.16 pd=199 ps=215.5

* end dummies, one finger each, tied off to s
XD1 s s s s sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XD2 s s s s sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends pair
