* output falls from 1.20 V to 1.10 V at low line, a shift of -8.33 %
vout vout 0 pwl(0 0 10u 1.2 150u 1.2 160u 1.1 300u 1.1)
r1 vout 0 1k
.control
save v(vout)
tran 100n 300u
write lowline.raw v(vout)
.endc
.end
