* overshoot to 1.30 V at 12 us, inside 2 % of 1.2 V from 30 us on
vout vout 0 pwl(0 0 12u 1.3 20u 1.25 30u 1.224 40u 1.2 100u 1.2)
r1 vout 0 1k
.control
save v(vout)
tran 100n 100u
write startup.raw v(vout)
.endc
.end
