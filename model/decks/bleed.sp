* TUMRA model: bleed with its pin held
.include ${header}
.include ${netlist}

voutput vout 0 ${vout} ac 0
* noise current as a voltage, noiseless
houtput noutput 0 voutput 1
xdut vout 0 tumra_bleed

.control
save i(voutput)
${analyses}
.endc
.end
