* Estimated wire loads. A block's own load is removed from kowhai_vco once the
* block is drawn and extracted. wire_route is the routing between blocks and
* stays when every block is drawn, since no block's extraction holds it.

* BLOCK WIRING
* The pair's and tank's drain loads are what the first drawn pair and tank
* extracted, about 70 and 80 fF a side.
.subckt wire_pair d_p d_n g_p g_n s vss
Cdp d_p vss 70f
Cdn d_n vss 70f
Cgp g_p vss 6f
Cgn g_n vss 6f
Cs s vss 8f
* n-well to substrate, which extraction adds at 0.12 fF/um2: about 330 um2 of
* well for each 20-finger device
Cwell s vss 80f
.ends wire_pair

.subckt wire_tail s ibuf vss
Cs s vss 10f
Cb ibuf vss 3f
.ends wire_tail

.subckt wire_gate_bias ct vss
Cct ct vss 3f
.ends wire_gate_bias

.subckt wire_tank d_p d_n vtune vss
Cdp d_p vss 80f
Cdn d_n vss 80f
Cvt vtune vss 5f
.ends wire_tank

.subckt wire_buffer in_p in_n out_p out_n vss
Cip in_p vss 4f
Cin in_n vss 4f
Cop out_p vss 8f
Con out_n vss 8f
.ends wire_buffer

* ROUTING BETWEEN BLOCKS
* Drain nets run from the pair to the tank, buffer and transformer (about 25 fF
* and 1 Ohm a side), the gate nets from the transformer to the pair, and s from
* the tail to the pair.
* The series resistance inside the drawn blocks sits here too, since the model
* holds no gate resistance and the extraction only capacitance. Each drain: 1
* Ohm of routing, 0.56 Ohm of the pair's straps and vias (a 1.6 by 42.4 um
* metal3 strap at 0.047 Ohm/sq and 180 vias) and about 0.3 Ohm of the tank's
* metal4 bus. Each gate: forty 8 um fingers contacted at both ends, each 124
* Ohm of distributed poly (1483 Ohm at 48.2 Ohm/sq, a twelfth between two
* ends) and 101 Ohm of contacts and poly heads, 5.6 Ohm in parallel, and 1 Ohm
* of rails, stubs and vias.
* The varactors' gate poly and contacts sit on the tank as their parallel
* equivalent at vtune 1.4 V, where the varactors are largest and the loss with
* them. BSIM4's gate electrode resistance is negligible in the kit's cards
* (rshg 0.1 Ohm/sq), so this is not counted twice with the intrinsic input
* resistance that the benches turn on. Forty 4 um fingers at L = 0.26 um, each
* 62 Ohm of distributed poly (15.4 squares at 48.2 Ohm/sq, a twelfth between two
* contacted ends) and 202 Ohm of contact, poly head and via at each end, give
* 4.3 Ohm in series a side as drawn, with the kit's typical contact resistance.
* 5 Ohm is taken, to cover the contacts' spread. With 0.33 pF (193 Ohm at
* 2.5 GHz) that is 193^2 / 5 = 7.4 kOhm a side. Nearer vtune 0.2 V the loss is smaller.
.subckt wire_route pd_p pd_n d_p d_n g_p g_n pg_p pg_n ts s vss
Rdp pd_p d_p 1.9
Rdn pd_n d_n 1.9
Rgp g_p pg_p 6.6
Rgn g_n pg_n 6.6
Rvp d_p vss 7.4k
Rvn d_n vss 7.4k
Cdp1 pd_p vss 10f
Cdp2 d_p vss 15f
Cdn1 pd_n vss 10f
Cdn2 d_n vss 15f
* about 60 um of metal2 from the tank's bus to the amplitude loop's followers
Cdl d_p vss 4f
Cdm d_n vss 4f
Cgp g_p vss 8f
Cgn g_n vss 8f
Rs ts s 2
Cs1 ts vss 5f
Cs2 s vss 5f
.ends wire_route
