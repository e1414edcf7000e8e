* known amplifier responses, in the layout of ea_step.raw
vreference vrb 0 1.2
vfeedback vfb vrb pwl(0 0
+ 60u 0 60.001u -0.1 60.201u -0.1 60.202u 0
+ 64u 0 64.001u -0.15 64.201u -0.15 64.202u 0
+ 68u 0 68.001u -0.4 68.201u -0.4 68.202u 0
+ 72u 0 72.005u -0.15 72.205u -0.15 72.206u 0
+ 76u 0 76.001u 0.1 76.201u 0.1 76.202u 0
+ 80u 0 80.001u 0.15 80.201u 0.15 80.202u 0
+ 84u 0 84.001u 0.4 84.201u 0.4 84.202u 0
+ 88u 0 88.005u 0.15 88.205u 0.15 88.206u 0)

* SINK CURRENT
* idle 0.2 uA, linear ramps: 150 mV down reaches 63 % at 3.15 ns, 150 mV up at 1.26 ns,
* the down ramp at 8.3 ns and the up ramp at 6.15 ns after each start
vgate gate 0 0
isink gate 0 pwl(0 0.2u
+ 60u 0.2u 60.01u 10.2u 60.21u 10.2u 60.22u 0.2u
+ 64u 0.2u 64.005u 30.2u 64.21u 30.2u 64.22u 0.2u
+ 68u 0.2u 68.002u 42.2u 68.21u 42.2u 68.22u 0.2u
+ 72.002u 0.2u 72.012u 30.2u 72.21u 30.2u 72.22u 0.2u
+ 76u 0.2u 76.01u -7.8u 76.21u -7.8u 76.22u 0.2u
+ 80u 0.2u 80.002u -24.8u 80.21u -24.8u 80.22u 0.2u
+ 84u 0.2u 84.002u -39.8u 84.21u -39.8u 84.22u 0.2u
+ 88.003u 0.2u 88.008u -24.8u 88.21u -24.8u 88.22u 0.2u)

.control
save v(vrb) v(vfb) i(vgate)
tran 1n 92u
write ea_step.raw v(vrb) v(vfb) i(vgate)
.endc
.end
