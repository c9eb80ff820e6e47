.include transformer.spice
.include wires.spice

.subckt kowhai_vco vdd vss iref vtune b0 b1 out_p out_n
* BLOCKS
xloop vdd vss iref im d_p d_n amp_loop
xtail vdd im ts b0 b1 ibuf ct vss tail
xpair pd_p pd_n pg_p pg_n s pair
xbias vdd vss ct gate_bias
xtank d_p d_n vtune b0 b1 vdd vss tank
xbuf d_p d_n out_p out_n ibuf vdd vss buffer
xtr d_p d_n g_p g_n ct vss transformer

* ROUTING
xroute pd_p pd_n d_p d_n g_p g_n pg_p pg_n ts s vss wire_route

* BLOCK WIRING
* an instance goes when its block is drawn
xwbias ct vss wire_gate_bias
.ends kowhai_vco
