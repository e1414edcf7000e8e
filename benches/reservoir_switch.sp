* TUMRA reservoir switch on resistance, full mode
.include spice/tumra.spice

* SUPPLY AND INPUTS
vsupply vin 0 {vdd}
vreference reference 0 1.2
rreference reference vref 10k
veco eco 0 0

cout vout 0 100p
xdut vin 0 vref eco vout tumra

* PROBE
* The switched plate has no other DC path, so its voltage is the probe current times the switch's resistance.
iprobe 0 xdut.xcore.xrefbuf.res_plate dc 10u

.control
op
write reservoir_switch.raw v(xdut.xcore.xrefbuf.res_plate) v(vin)
.endc
.end
