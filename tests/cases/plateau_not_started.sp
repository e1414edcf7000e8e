* output still at 0.9 V when the load steps, then at 1.2 V
vout vout 0 pwl(0 0 10u 0.9 70u 0.9 75u 1.2 132u 1.2)
.control
save v(vout)
tran 50n 132u
write plateau.raw v(vout)
.endc
.end
