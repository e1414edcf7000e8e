* TUMRA regulator loop gain, broken at vfb, over the load range
.include spice/tumra.spice
.param cload=100p
.csparam eco_mode='eco'

* SUPPLY AND INPUTS
vsupply vin 0 {vdd}
vreference reference 0 1.2
rreference reference vref 10k
veco ecolevel 0 'eco*vdd'
reco ecolevel eco 1k

* LOAD
cout vout 0 {cload}
* current sink with compliance: exact above 0.3 V, draws nothing at 0 V like a real load
vload level 0 dc 0
bload vout 0 i = v(level) * tanh(v(vout) / 0.1)

* LOOP BREAK
* Middlebrook's double injection: vinject in series from the output to the amplifier
* side, iinject into the joined node, vsense splits off the amplifier's current
vinject inject vout dc 0 ac 1
iinject 0 inject dc 0 ac 0
vsense inject vfb 0
xdut vin 0 vref eco vout vfb vrb vrb vrb vin tumra_core

.include benches/regulating.inc
.nodeset v(vfb)=1.2

.control
* where Newton's method still fails, a 500 us transient from power-up, so that the fallback
* gives a settled state
optran 1 1 1 100n 500u 0

* bleed only, then 3 points a decade up to 3 mA (eco) or 30 mA (full)
compose loads_eco values 0 1u 2u 5u 10u 20u 50u 100u 200u 500u 1m 2m 3m
compose loads_full values 0 1u 2u 5u 10u 20u 50u 100u 200u 500u 1m 2m 5m 10m 20m 30m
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
  write stability.raw v(vout)
  alter vinject ac = 1
  alter iinject ac = 0
  ac dec 20 1 1g
  write stability.raw v(vout) v(inject) i(vinject) i(vsense)
  alter vinject ac = 0
  alter iinject ac = 1
  ac dec 20 1 1g
  write stability.raw v(vout) v(inject) i(vinject) i(vsense)
  let index = index + 1
end
.endc
.end
