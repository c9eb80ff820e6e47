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
* The pair's gate poly sits here too, since neither the model nor a
* capacitance-only extraction holds it: forty 8 um fingers a side, contacted
* at both ends, each about 124 Ohm of distributed poly (48.2 Ohm/sq) and 76 Ohm
* of contacts, 5 Ohm in all.
.subckt wire_route pd_p pd_n d_p d_n g_p g_n pg_p pg_n ts s vss
Rdp pd_p d_p 1
Rdn pd_n d_n 1
Rgp g_p pg_p 5
Rgn g_n pg_n 5
Cdp1 pd_p vss 10f
Cdp2 d_p vss 15f
Cdn1 pd_n vss 10f
Cdn2 d_n vss 15f
Cgp g_p vss 8f
Cgn g_n vss 8f
Rs ts s 2
Cs1 ts vss 5f
Cs2 s vss 5f
.ends wire_route
