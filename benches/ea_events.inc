* ERROR
* vfb comes through 20 ohm, the reactance of the output's 100 pF at 80 MHz, where the lags sit.
* vfb draws over a milliamp when it rises 400 mV, so a larger resistance would not hold the error.
* Each level lies a few mV past its intended error (measure/amplifier.py) to make up that drop
* and the sag of vrb during the event.
vfeedback feedback 0 pwl(0 0 10u 1.2)
verror feedback feedsource pwl(0 0
+ 40u 0 40.001u 0.102 40.015u 0.102 40.025u 0.102 40.031u 0.102 40.032u 0
+ 44u 0 44.001u 0.155 44.015u 0.155 44.025u 0.155 44.031u 0.155 44.032u 0
+ 48u 0 48.001u 0.41 48.015u 0.41 48.025u 0.41 48.031u 0.41 48.032u 0
+ 52u 0 52.005u 0.155 52.015u 0.155 52.025u 0.155 52.035u 0.155 52.036u 0
+ 56u 0 56.001u -0.106 56.015u -0.106 56.025u -0.106 56.031u -0.106 56.032u 0
+ 60u 0 60.001u -0.159 60.015u -0.159 60.025u -0.159 60.031u -0.159 60.032u 0
+ 64u 0 64.001u -0.434 64.015u -0.434 64.025u -0.434 64.031u -0.434 64.032u 0
+ 68u 0 68.005u -0.159 68.015u -0.159 68.025u -0.159 68.035u -0.159 68.036u 0
rfeedback feedsource vfb 20

* GATE AND PASS DEVICE
* Events hold for 30 ns only, because 40 to 60 uA into the pass gate's 6 pF moves it 0.2 to
* 0.35 V in that time, and the output devices must stay in their normal region.
vsense gate pass_gate 0
xpass vin pass_gate vout tumra_pass
* idle level through 150 kohm, about 1 us on the gate, restored well before the next event
vhold holdlevel 0 pwl(0 0 10u '(1 - gate_drop/vdd)*vdd')
rhold holdlevel pass_gate 150k

* OUTPUT
* vout held at 1.2 V through 10 ohm, so that the pass device's drain sees its working level
vload loadlevel 0 pwl(0 0 10u 1.2)
rload loadlevel vout 10
xbleed vout 0 tumra_bleed

* AMPLIFIER
xdut vin 0 vrb vfb nb_ea pb_ea mode_eco mode_full gate tumra_ea

* WIRE LOADS
xwgate pass_gate 0 cparasitic c=60f
xwvout vout 0 cparasitic c=60f
xwvfb vfb 0 cparasitic c=30f
xwvrb vrb 0 cparasitic c=20f
xwnbref nb_ref 0 cparasitic c=15f
xwnbea nb_ea 0 cparasitic c=10f
xwpbea pb_ea 0 cparasitic c=10f
xwmodeeco mode_eco 0 cparasitic c=10f
xwmodefull mode_full 0 cparasitic c=10f

.control
save v(vrb) v(vfb) v(gate) i(vsense)
* Steps of at most 20 ns, with the settled window's ends as points of verror. At most 1 ns
* gave figures within 0.5 % at typical.
tran 1n 72u 0 20n
write ea_step.raw v(vrb) v(vfb) v(gate) i(vsense)
.endc
