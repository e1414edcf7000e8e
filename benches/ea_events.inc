* ERROR
* vfb = vrb - error, so the error is held exactly while M4 pulls vrb down.
* Each event holds 200 ns and the next starts 4 us later (measure/amplifier.py).
verror 0 errbase pwl(0 0
+ 60u 0 60.001u 0.1 60.201u 0.1 60.202u 0
+ 64u 0 64.001u 0.15 64.201u 0.15 64.202u 0
+ 68u 0 68.001u 0.4 68.201u 0.4 68.202u 0
+ 72u 0 72.005u 0.15 72.205u 0.15 72.206u 0
+ 76u 0 76.001u -0.1 76.201u -0.1 76.202u 0
+ 80u 0 80.001u -0.15 80.201u -0.15 80.202u 0
+ 84u 0 84.001u -0.4 84.201u -0.4 84.202u 0
+ 88u 0 88.005u -0.15 88.205u -0.15 88.206u 0)
efeedback vfb errbase vrb 0 1

* GATE
* held by a source, since a resistance would add its own time constant
vgate gate 0 pwl(0 0 10u '(1 - gate_drop/vdd)*vdd')

xdut vin 0 vrb vfb nb_ea pb_ea mode_eco mode_full gate tumra_ea

* WIRE LOADS
xwvfb vfb 0 cparasitic c=30f
xwvrb vrb 0 cparasitic c=20f
xwnbref nb_ref 0 cparasitic c=15f
xwnbea nb_ea 0 cparasitic c=10f
xwpbea pb_ea 0 cparasitic c=10f
xwmodeeco mode_eco 0 cparasitic c=10f
xwmodefull mode_full 0 cparasitic c=10f

.control
save v(vrb) v(vfb) i(vgate)
* steps of at most 20 ns; at most 1 ns gave figures within 0.5 % at typical
tran 1n 92u 0 20n
write ea_step.raw v(vrb) v(vfb) i(vgate)
.endc
