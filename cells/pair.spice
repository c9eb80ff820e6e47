.subckt pair d_p d_n g_p g_n s
* core devices, n-wells on s
* L = 0.26 um: at 0.15 um the output resistance (1.6 kOhm) halved the tank's R,
* and from 0.26 um the generator contacts every gate at both ends
* W = 320 um: gm near 7 mS per device at 0.6 mA keeps the loop gain near 1.5
* at slow process and 100 C, where 192 um left 1.2 and 0.28 V a side. The
* 0.43 pF of gate load and the drawn rails put the secondary resonance near
* 4.6 GHz.
* Forty 8 um fingers: the gate poly, contacts and rails then add about 6.6 Ohm
* in series with each gate, which wire_route holds. 32 um fingers contacted at
* one end gave 220 Ohm and a pole near 3 GHz.
* Written as m=40 with mult=40, because the kit model gives each instance one
* body-resistance network. One device of nf=40 would see a fortieth of the
* fingers' body conductance, and it oscillated 7% smaller than forty fingers.
* mult scales the mismatch to the whole area.
XM1 d_p g_p s s sky130_fd_pr__pfet_01v8 w=8 l=0.26 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=40 mult=40
XM2 d_n g_n s s sky130_fd_pr__pfet_01v8 w=8 l=0.26 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=40 mult=40

* end dummies, one finger each, tied off to s
XD1 s s s s sky130_fd_pr__pfet_01v8 w=8 l=0.26 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XD2 s s s s sky130_fd_pr__pfet_01v8 w=8 l=0.26 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends pair
