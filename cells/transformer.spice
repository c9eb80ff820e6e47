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
* Series resistors set Q = 10 (primary) and 7 (secondary) at 2.5 GHz.

.subckt transformer d_p d_n g_p g_n ct vss
.param lp=4.3n ls=2.2n k=0.6 qp=10 qs=7 fq=2.5g

* PRIMARY
Lp1 d_p p1 {lp}
Rp1 p1 vss {6.2831853*fq*lp/qp}
Lp2 d_n p2 {lp}
Rp2 p2 vss {6.2831853*fq*lp/qp}

* SECONDARY
Ls1 s1 g_p {ls}
Rs1 ct s1 {6.2831853*fq*ls/qs}
Ls2 s2 g_n {ls}
Rs2 ct s2 {6.2831853*fq*ls/qs}

* COUPLING
K1 Lp1 Ls1 {k}
K2 Lp2 Ls2 {k}
.ends transformer
