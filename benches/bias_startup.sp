* TUMRA bias start-up, bias supply current during a 10 us input ramp
.include spice/tumra.spice

* SUPPLY AND INPUTS
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 0.1
vsensebias vin vinbias 0
vreference reference 0 1.2
rreference reference vref 10k
veco ecolevel 0 pwl(0 0 10u 'eco*vdd')
reco ecolevel eco 1k

cout vout 0 100p
xdut vin 0 vref eco vout vout vrb vrb vrb vinbias tumra_core

.control
save i(vsensebias)
tran 20n 80u
write bias_startup.raw i(vsensebias)
.endc
.end
