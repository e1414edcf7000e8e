* switched plate held to ground by 500 ohm, nested as in the regulator
.subckt plate
rswitch res_plate 0 500
cplate res_plate 0 1p
.ends plate

.subckt core
xrefbuf plate
.ends core

.subckt top
xcore core
.ends top

xdut top
vsupply vin 0 1.8
iprobe 0 xdut.xcore.xrefbuf.res_plate dc 10u

.control
op
write reservoir_switch.raw v(xdut.xcore.xrefbuf.res_plate) v(vin)
.endc
.end
