* TUMRA line step 1.6 V to 2.5 V and back, 30 mA, full mode
.include spice/tumra.spice
.param cload=100p

* SUPPLY AND INPUTS
vsupply supply 0 pwl(0 0 10u 1.6 150u 1.6 151u 2.5 250u 2.5 251u 1.6)
rsupply supply vin 0.1
vreference reference 0 1.2
rreference reference vref 10k
reco 0 eco 1k

* LOAD
cout vout 0 {cload}
* current sink with compliance: exact above 0.3 V, draws nothing at 0 V like a real load
vload level 0 pwl(0 0 40u 0 41u 30m)
bload vout 0 i = v(level) * tanh(v(vout) / 0.1)

xdut vin 0 vref eco vout tumra

.control
save v(vout)
tran 20n 350u
write linestep.raw v(vout)
.endc
.end
