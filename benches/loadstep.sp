* TUMRA load step and release
.include spice/tumra.spice
.param cload=100p
.param iload_max='30m - 27m*eco'

* SUPPLY AND INPUTS
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 0.1
vreference reference 0 1.2
rreference reference vref 10k
veco ecolevel 0 pwl(0 0 10u 'eco*vdd')
reco ecolevel eco 1k

* LOAD
cout vout 0 {cload}
* current sink with compliance: exact above 0.3 V, draws nothing at 0 V like a real load
vload level 0 pwl(0 0 100u 0 101u {iload_max} 200u {iload_max} 201u 0)
bload vout 0 i = v(level) * tanh(v(vout) / 0.1)

xdut vin 0 vref eco vout tumra

.control
save v(vout) v(xdut.vrb)
tran 20n 300u
write loadstep.raw v(vout) v(xdut.vrb)
.endc
.end
