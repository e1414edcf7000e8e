* TUMRA error amplifier inner loop gain, broken at one gate inside the amplifier
.include ${header}
.include ${netlist}
.include ${opened}
.param eco=${eco}

* SUPPLY AND INPUTS
vsupply supply 0 {vdd}
rsupply supply vin 0.1
vreference reference 0 1.2
rreference reference vref 10k
veco ecolevel 0 'eco*vdd'
reco ecolevel eco 1k

* LOAD
* bleed only, since the load moves neither inner loop's bias
cout vout 0 100p

* LOOP BREAK
* Middlebrook's double injection between the loop node (loop_out) and the gate moved off it
* (loop_in), with the regulator's own loops closed
vinject inject loop_out dc 0 ac 1
iinject 0 inject dc 0 ac 0
vsense inject loop_in 0
xdut vin 0 vref eco vout vout vrb vrb vrb vin loop_out loop_in ${core}

.include ${regulating}
* the gate and the output devices' drains near idle as well
.nodeset v(xdut.gate)={vdd-0.6} v(xdut.xea.up)=0.57 v(xdut.xea.down)=0.57

.control
set appendwrite
op
write ${raw} v(vin) v(vout) v(vrb) v(loop_out) v(xdut.xea.conv_gate) v(xdut.xea.cref_gate)
ac dec 10 ${start} 1g
write ${raw} v(loop_out) v(inject) i(vinject) i(vsense)
alter vinject ac = 0
alter iinject ac = 1
ac dec 10 ${start} 1g
write ${raw} v(loop_out) v(inject) i(vinject) i(vsense)
.endc
.end
