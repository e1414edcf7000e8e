* known amplifier responses, in the layout of ea_step.raw
vreference vrb 0 1.2
vfeedback vfb vrb pwl(0 0
+ 60u 0 60.001u -0.1 60.031u -0.1 60.032u 0
+ 64u 0 64.001u -0.15 64.031u -0.15 64.032u 0
+ 68u 0 68.001u -0.4 68.031u -0.4 68.032u 0
+ 72u 0 72.005u -0.15 72.035u -0.15 72.036u 0
+ 76u 0 76.001u 0.1 76.031u 0.1 76.032u 0
+ 80u 0 80.001u 0.15 80.031u 0.15 80.032u 0
+ 84u 0 84.001u 0.4 84.031u 0.4 84.032u 0
+ 88u 0 88.005u 0.15 88.035u 0.15 88.036u 0)

* GATE
* idle at 1.2 V, flat from 20 ns: down 30, 80, 150 and 80 mV, up 30, 80, 120 and 80 mV
vsense gate pass_gate 0
vpass pass_gate 0 pwl(0 1.2
+ 60u 1.2 60.02u 1.17 60.03u 1.17 60.5u 1.2
+ 64u 1.2 64.02u 1.12 64.03u 1.12 64.5u 1.2
+ 68u 1.2 68.02u 1.05 68.03u 1.05 68.5u 1.2
+ 72u 1.2 72.02u 1.12 72.03u 1.12 72.5u 1.2
+ 76u 1.2 76.02u 1.23 76.03u 1.23 76.5u 1.2
+ 80u 1.2 80.02u 1.28 80.03u 1.28 80.5u 1.2
+ 84u 1.2 84.02u 1.32 84.03u 1.32 84.5u 1.2
+ 88u 1.2 88.02u 1.28 88.03u 1.28 88.5u 1.2)

* SINK CURRENT
* idle 0.2 uA, linear ramps: 150 mV down reaches 63 % at 3.15 ns, 150 mV up at 1.26 ns,
* the down ramp at 8.3 ns and the up ramp at 6.15 ns after each start
isink gate 0 pwl(0 0.2u
+ 60u 0.2u 60.01u 10.2u 60.03u 10.2u 60.031u 0.2u
+ 64u 0.2u 64.005u 30.2u 64.03u 30.2u 64.031u 0.2u
+ 68u 0.2u 68.002u 42.2u 68.03u 42.2u 68.031u 0.2u
+ 72.002u 0.2u 72.012u 30.2u 72.03u 30.2u 72.031u 0.2u
+ 76u 0.2u 76.01u -7.8u 76.03u -7.8u 76.031u 0.2u
+ 80u 0.2u 80.002u -24.8u 80.03u -24.8u 80.031u 0.2u
+ 84u 0.2u 84.002u -39.8u 84.03u -39.8u 84.031u 0.2u
+ 88.003u 0.2u 88.008u -24.8u 88.03u -24.8u 88.031u 0.2u)

.control
save v(vrb) v(vfb) v(gate) i(vsense)
tran 1n 92u
write ea_step.raw v(vrb) v(vfb) v(gate) i(vsense)
.endc
.end
