* output collapsed near 0 V at both inputs, 10.6 mV and 15.2 mV, as a latched loop gives
vout vout 0 pwl(0 0 50u 1.2 51u 0.0106 150u 0.0106 160u 0.0152 300u 0.0152)
r1 vout 0 1k
.control
save v(vout)
tran 100n 300u
write lowline.raw v(vout)
.endc
.end
