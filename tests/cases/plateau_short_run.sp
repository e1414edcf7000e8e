* a settled output whose run stops 10 us into the released plateau
vout vout 0 1.2
.control
save v(vout)
tran 50n 112u
write plateau.raw v(vout)
.endc
.end
