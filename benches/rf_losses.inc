* RF LOSSES
* The kit's cards leave rgatemod at 0, so the pair's gates and the varactors
* would be lossless at RF. BSIM4's intrinsic input resistance (rgatemod 3,
* with the cards' own xrcrg1 and xrcrg2) is turned on for each of them. An
* alter is lost at every reset, so this file follows each reset, and the
* count of devices that carry it is printed from the devices themselves.
alter @m.xdut.xpair.xm1.msky130_fd_pr__pfet_01v8[rgatemod]=3
alter @m.xdut.xpair.xm2.msky130_fd_pr__pfet_01v8[rgatemod]=3
alter @m.xdut.xtank.xv1.msky130_fd_pr__pfet_01v8[rgatemod]=3
alter @m.xdut.xtank.xv2.msky130_fd_pr__pfet_01v8[rgatemod]=3
let rgate_on = (@m.xdut.xpair.xm1.msky130_fd_pr__pfet_01v8[rgatemod]
+ + @m.xdut.xpair.xm2.msky130_fd_pr__pfet_01v8[rgatemod]
+ + @m.xdut.xtank.xv1.msky130_fd_pr__pfet_01v8[rgatemod]
+ + @m.xdut.xtank.xv2.msky130_fd_pr__pfet_01v8[rgatemod]) / 3
print rgate_on
