* TUMRA model: reference buffer with its output held
.include ${header}
.include ${netlist}
.param eco=${eco}

* SUPPLY, BIAS AND REFERENCE
vsupply vin 0 ${vdd} ac 0
veco eco 0 ${eco_level}
xbias vin 0 eco nb_ref nb_ea pb_ea mode_eco mode_full tumra_bias
vreference reference 0 1.2
rreference reference vref 10k

* HELD OUTPUT
* the buffer's feedback input is its output, as in the regulator
vreserve vrb 0 ${vrb} ac 0
* noise current as a voltage, noiseless
hreserve nreserve 0 vreserve 1
xdut vin 0 vref vrb nb_ref mode_full vrb tumra_refbuf

.control
save i(vreserve) i(vsupply)
${analyses}
.endc
.end
