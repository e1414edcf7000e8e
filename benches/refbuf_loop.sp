* TUMRA reference buffer loop gain, broken at fb_ref, loaded by the error amplifier
.include spice/tumra.spice
.csparam eco_mode='eco'

* SUPPLY AND INPUTS
vsupply vin 0 {vdd}
vreference reference 0 1.2
rreference reference vref 10k
veco ecolevel 0 'eco*vdd'
reco ecolevel eco 1k

* LOAD
cout vout 0 100p
* current sink with compliance: exact above 0.3 V, draws nothing at 0 V like a real load
vload level 0 dc 0
bload vout 0 i = v(level) * tanh(v(vout) / 0.1)

* LOOP BREAK
* same double injection as the regulator loop, between vrb and fb_ref
vinject inject vrb dc 0 ac 1
iinject 0 inject dc 0 ac 0
vsense inject fbref 0
xdut vin 0 vref eco vout vout vrb vrb fbref vin tumra_core

* without these the 100 us transient fallback failed at typical, eco, once the limiter
* reference was parked in eco
.include benches/regulating.inc

.control
* Eco idles at a few nA, where Newton's method settled on a point with vout near 0.86 V
* (typical, drawn amplifier), so the operating point comes from a 100 us transient as in dcerror.
optran 1 1 1 100n 100u 0
compose loads_eco values 0 300u 3m
compose loads_full values 0 3m 30m
if eco_mode > 0.5
  let loads = loads_eco
else
  let loads = loads_full
end
set appendwrite
let index = 0
while index < length(loads)
  let load = loads[index]
  alter vload dc = $&load
  op
  write refbuf_loop.raw v(vout)
  alter vinject ac = 1
  alter iinject ac = 0
  ac dec 20 1 1g
  write refbuf_loop.raw v(vrb) v(inject) i(vinject) i(vsense)
  alter vinject ac = 0
  alter iinject ac = 1
  ac dec 20 1 1g
  write refbuf_loop.raw v(vrb) v(inject) i(vinject) i(vsense)
  let index = index + 1
end
.endc
.end
