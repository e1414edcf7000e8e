* rings 60 mV above the level before the step, 30 mV above it after the release
* 20 mV peak to peak before the release, 4 mV before the end, flat before the step
vout vout 0 pwl(0 1.2 100u 1.2 101u 1.0 102u 1.26 104u 1.19
+ 190u 1.19 192.5u 1.2 195u 1.18 197.5u 1.2 200u 1.19
+ 201u 1.22 205u 1.19 292u 1.19 294u 1.194 296u 1.19 300u 1.19)
xdut vout tap
.subckt tap vout
vrb vrb 0 1.2
.ends tap
.control
save v(vout) v(xdut.vrb)
tran 100n 300u
write loadstep.raw v(vout) v(xdut.vrb)
.endc
.end
