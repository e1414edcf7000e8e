* plateau errors: full 0, +10, -30 mV; eco -5, +25, 0 mV; refbuf idle 2 nA and -1 nA
vfull voutfull 0 pwl(0 1.2 150u 1.2 160u 1.21 300u 1.21 310u 1.17 450u 1.17)
veco vouteco 0 pwl(0 1.195 150u 1.195 160u 1.225 300u 1.225 310u 1.2 450u 1.2)
isensefull 0 nfull dc 2n
vsensefull nfull 0 0
isenseeco 0 neco dc -1n
vsenseeco neco 0 0
.control
save v(voutfull) v(vouteco) i(vsensefull) i(vsenseeco)
tran 1u 450u
write function.raw v(voutfull) v(vouteco) i(vsensefull) i(vsenseeco)
.endc
.end
