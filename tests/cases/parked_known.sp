* a parked gate 10 and 50 mV below vin, as the limit loop bench writes it in eco mode
vsupply vin 0 1.8
vregulated vout 0 1.2
vreserve vrb 0 1.2
vpark park 0 1.79
rpark park 0 1k
vinject inject 0 dc 0 ac 1
iinject 0 inject dc 0 ac 0
vsense inject loop 0
rloop loop 0 1k
.control
compose levels values 1.79 1.75
set appendwrite
let index = 0
while index < length(levels)
  let level = levels[index]
  alter vpark dc = $&level
  op
  write loop.raw v(vin) v(vout) v(vrb) v(park)
  ac dec 2 1 10
  write loop.raw v(inject) i(vinject) i(vsense)
  ac dec 2 1 10
  write loop.raw v(inject) i(vinject) i(vsense)
  let index = index + 1
end
.endc
.end
