kowhai-tank amplitude loop: amplitude at the ends of the actuator's range
.include ../cells/kowhai_vco.spice
.include fixture.spice
.param band=1 vtune=0.8 vsup={vdd} vcpre=0
.param bit0={band-2*floor(band/2)} bit1={floor(band/2)}

* KICK AT 1 NS
Ikdm xdut.d_n xdut.d_p pulse(0 35u 1n 20p 20p 100p)

* ENVELOPE
* the mean of |d_p - d_n| times pi/4 is the amplitude a side of a sinusoid
Benvin envin 0 v = abs(v(xdut.d_p) - v(xdut.d_n))*0.785398
Renv envin env 1k
Cenv env 0 50p

* INTEGRATOR PRESET
* vc is held at vcpre for the operating point; 600 ns moves it by under 5 mV
.ic v(xdut.xloop.vc)={vcpre}

.control
save env xdut.xloop.vc viref#branch xdut.im
.include rf_losses.inc
tran 10p 600n 0 10p
meas tran range_amp_v avg env from=500n to=600n
meas tran range_vc_v avg v(xdut.xloop.vc) from=500n to=600n
meas tran range_im_v avg v(xdut.im) from=500n to=600n
.endc
.end
