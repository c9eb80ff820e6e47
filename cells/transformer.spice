* Lumped transformer, not a kit device. Each winding is two equal halves.
* Only the halves on one side couple (k = 0.6). Halves of one winding are left
* uncoupled, which is the worst case for the common-mode loop.
*
* Primary half 4.3 nH: with the gate-loaded secondary it gives L_eff of about
* 4.9 nH a side and puts band 0 to band 3 on 2.2 to 2.8 GHz. Against 3.5 nH it
* moved the bands down by 9% without more fixed capacitance, which would have
* narrowed the tuning range.
* Secondary half 2.2 nH: n = k sqrt(Ls/Lp) / (1 - (1 - k^2) x) is about 0.55.
* The drawn pair loads each half with about 0.5 pF, its 0.43 pF of gate and
* the extracted rails, and the secondary resonates near 4.6 GHz (Ls C_g of
* 1.1e-21 s^2, below the 1.25e-21 that 4.5 GHz allows). 2.45 nH put it at
* 4.4 GHz once the pair was drawn.
* The secondary is wound so that each gate is in antiphase with its drain.
*
* Series resistors set Q = 10 (primary) and 7 (secondary) at 2.5 GHz, typical
* metal and 27 C. Each follows its metal's sheet resistance from the corner's
* rescap file (rm5, rm4) and the kit's temperature coefficients for that
* metal. The kit gives them about 30 C, so they are moved to the simulator's
* 27 C reference exactly. Q falls by about a fifth at slow metal and 100 C,
* and rises by about a fifth at fast metal and 0 C.

.subckt transformer d_p d_n g_p g_n ct vss
.param lp=4.3n ls=2.2n k=0.6 qp=10 qs=7 fq=2.5g
.param rm5_typical=0.0285 rm4_typical=0.047
.param a5={tc1sky130_fd_pr__res_generic_m5} b5={tc2sky130_fd_pr__res_generic_m5}
.param a4={tc1sky130_fd_pr__res_generic_m4} b4={tc2sky130_fd_pr__res_generic_m4}
.param rp={6.2831853*fq*lp/qp*rm5/rm5_typical} rs={6.2831853*fq*ls/qs*rm4/rm4_typical}

* PRIMARY
* met5, the thickest metal
Lp1 d_p p1 {lp}
Rp1 p1 vss {rp} tc1={(a5-6*b5)/(1-3*a5+9*b5)} tc2={b5/(1-3*a5+9*b5)}
Lp2 d_n p2 {lp}
Rp2 p2 vss {rp} tc1={(a5-6*b5)/(1-3*a5+9*b5)} tc2={b5/(1-3*a5+9*b5)}

* SECONDARY
* met4, under the primary
Ls1 s1 g_p {ls}
Rs1 ct s1 {rs} tc1={(a4-6*b4)/(1-3*a4+9*b4)} tc2={b4/(1-3*a4+9*b4)}
Ls2 s2 g_n {ls}
Rs2 ct s2 {rs} tc1={(a4-6*b4)/(1-3*a4+9*b4)} tc2={b4/(1-3*a4+9*b4)}

* COUPLING
K1 Lp1 Ls1 {k}
K2 Lp2 Ls2 {k}
.ends transformer
