* known amplifier responses, in the layout of ea_step.raw
vreference vrb 0 1.2
vfeedback vfb vrb pwl(0 0
+ 40u 0 40.001u -0.1 40.031u -0.1 40.032u 0
+ 44u 0 44.001u -0.15 44.031u -0.15 44.032u 0
+ 48u 0 48.001u -0.4 48.031u -0.4 48.032u 0
+ 52u 0 52.005u -0.15 52.035u -0.15 52.036u 0
+ 56u 0 56.001u 0.1 56.031u 0.1 56.032u 0
+ 60u 0 60.001u 0.15 60.031u 0.15 60.032u 0
+ 64u 0 64.001u 0.4 64.031u 0.4 64.032u 0
+ 68u 0 68.005u 0.15 68.035u 0.15 68.036u 0)

* GATE
* idle at 1.2 V, flat from 20 ns: down 30, 80, 150 and 80 mV, up 30, 80, 120 and 80 mV
vsense gate pass_gate 0
vpass pass_gate 0 pwl(0 1.2
+ 40u 1.2 40.02u 1.17 40.03u 1.17 40.5u 1.2
+ 44u 1.2 44.02u 1.12 44.03u 1.12 44.5u 1.2
+ 48u 1.2 48.02u 1.05 48.03u 1.05 48.5u 1.2
+ 52u 1.2 52.02u 1.12 52.03u 1.12 52.5u 1.2
+ 56u 1.2 56.02u 1.23 56.03u 1.23 56.5u 1.2
+ 60u 1.2 60.02u 1.28 60.03u 1.28 60.5u 1.2
+ 64u 1.2 64.02u 1.32 64.03u 1.32 64.5u 1.2
+ 68u 1.2 68.02u 1.28 68.03u 1.28 68.5u 1.2)

* SINK CURRENT
* idle 0.2 uA, linear ramps: 150 mV down reaches 63 % at 3.15 ns, 150 mV up at 1.26 ns,
* the down ramp at 8.3 ns and the up ramp at 6.15 ns after each start
isink gate 0 pwl(0 0.2u
+ 40u 0.2u 40.01u 10.2u 40.03u 10.2u 40.031u 0.2u
+ 44u 0.2u 44.005u 30.2u 44.03u 30.2u 44.031u 0.2u
+ 48u 0.2u 48.002u 42.2u 48.03u 42.2u 48.031u 0.2u
+ 52.002u 0.2u 52.012u 30.2u 52.03u 30.2u 52.031u 0.2u
+ 56u 0.2u 56.01u -7.8u 56.03u -7.8u 56.031u 0.2u
+ 60u 0.2u 60.002u -24.8u 60.03u -24.8u 60.031u 0.2u
+ 64u 0.2u 64.002u -39.8u 64.03u -39.8u 64.031u 0.2u
+ 68.003u 0.2u 68.008u -24.8u 68.03u -24.8u 68.031u 0.2u)

.control
save v(vrb) v(vfb) v(gate) i(vsense)
tran 1n 72u
write ea_step.raw v(vrb) v(vfb) v(gate) i(vsense)
.endc
.end
