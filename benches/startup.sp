* TUMRA start-up from a 10 us input ramp, no load
.include spice/tumra.spice
.param cload=100p

* SUPPLY AND INPUTS
* vref is already at 1.2 V while vin ramps, the case with the highest overshoot
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 0.1
vreference reference 0 1.2
rreference reference vref 10k
veco ecolevel 0 pwl(0 0 10u 'eco*vdd')
reco ecolevel eco 1k

cout vout 0 {cload}
xdut vin 0 vref eco vout tumra

.control
save v(vout)
tran 20n 100u
write startup.raw v(vout)
.endc
.end
