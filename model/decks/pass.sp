* TUMRA model: pass device with every pin held
.include ${header}
.include ${netlist}

vsupply vin 0 ${vdd} ac 0
vgate gate 0 ${vgate} ac 0
voutput vout 0 ${vout} ac 0
* noise current as a voltage, noiseless
houtput noutput 0 voutput 1
xdut vin gate vout tumra_pass

.control
save i(vsupply) i(vgate) i(voutput)
${analyses}
.endc
.end
