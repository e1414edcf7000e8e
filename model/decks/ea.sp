* TUMRA model: error amplifier with every signal pin held
.include ${header}
.include ${netlist}
.param eco=${eco}

* SUPPLY AND BIAS
vsupply vin 0 ${vdd} ac 0
veco eco 0 ${eco_level}
xbias vin 0 eco nb_ref nb_ea pb_ea mode_eco mode_full tumra_bias

* HELD PINS
vreserve vrb 0 ${vrb} ac 0
vfeedback vfb 0 ${vfb} ac 0
vgate gate 0 ${vgate} ac 0
* noise currents as voltages, noiseless
hgate ngate 0 vgate 1
hfeedback nfeedback 0 vfeedback 1
hreserve nreserve 0 vreserve 1
xdut vin 0 vrb vfb nb_ea pb_ea mode_eco mode_full gate tumra_ea

.control
save i(vreserve) i(vfeedback) i(vgate) i(vsupply)
${analyses}
.endc
.end
