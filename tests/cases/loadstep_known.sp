* known droop of 250 mV and rise of 300 mV, in the layout of loadstep.raw
vout vout 0 pwl(0 1.2 100u 1.2 101u 0.95 110u 1.19 200u 1.19 201u 1.49 210u 1.19 300u 1.19)
xdut vout tap
.subckt tap vout
* vrb sags 20 mV at the step
vrb vrb 0 pwl(0 1.2 100u 1.2 102u 1.18 110u 1.2 300u 1.2)
.ends tap
.control
save v(vout) v(xdut.vrb)
tran 100n 300u
write loadstep.raw v(vout) v(xdut.vrb)
.endc
.end
