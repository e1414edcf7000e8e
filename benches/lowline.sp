* TUMRA output at 1.5 V against 2.0 V input, 30 mA, full mode
.include spice/tumra.spice

* SUPPLY AND INPUTS
vsupply supply 0 pwl(0 0 10u 2.0 150u 2.0 160u 1.5)
rsupply supply vin 0.1
vreference reference 0 1.2
rreference reference vref 10k
reco 0 eco 1k

* LOAD
cout vout 0 100p
* current sink with compliance: exact above 0.3 V, draws nothing at 0 V like a real load
vload level 0 pwl(0 0 50u 0 51u 30m)
bload vout 0 i = v(level) * tanh(v(vout) / 0.1)

xdut vin 0 vref eco vout tumra

.control
save v(vout)
tran 50n 300u
write lowline.raw v(vout)
.endc
.end
