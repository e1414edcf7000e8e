* TUMRA load plateau after a step from bleed-only load
.include spice/tumra.spice
.param cload=100p
* fast edges run at 30 mA/us, the others take 1 us
.param edge='fast*level/30e3 + (1-fast)*1u'

* SUPPLY AND INPUTS
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 0.1
vreference reference 0 1.2
rreference reference vref 10k
veco ecolevel 0 pwl(0 0 10u 'eco*vdd')
reco ecolevel eco 1k

* LOAD
* The edge ends at 61 us and the release starts at 101 us whatever its length, so that the
* measured windows stay put. An eco start-up at slow_cold with 100 pF settles in about 45 us.
cout vout 0 {cload}
vload level 0 pwl(0 0 {61u-edge} 0 61u {level} 101u {level} {101u+edge} 0)
bload vout 0 i = v(level) * tanh(v(vout) / 0.1)

xdut vin 0 vref eco vout tumra

.control
save v(vout)
tran 50n 132u
write plateau.raw v(vout)
.endc
.end
