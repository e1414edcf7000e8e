* TUMRA regulation on load plateaus, both modes
.include spice/tumra.spice

* FULL MODE
vsupplyfull supplyfull 0 pwl(0 0 10u {vdd})
rsupplyfull supplyfull vinfull 0.1
vreffull reffull 0 1.2
rreffull reffull vreffull 10k
recofull 0 ecofull 1k
coutfull voutfull 0 100p
* current sink with compliance: exact above 0.3 V, draws nothing at 0 V like a real load
vloadfull levelfull 0 pwl(0 0 150u 0 151u 3m 300u 3m 301u 30m)
bloadfull voutfull 0 i = v(levelfull) * tanh(v(voutfull) / 0.1)
vsensefull vrbfull vrbeafull 0
xfull vinfull 0 vreffull ecofull voutfull voutfull vrbfull vrbeafull vrbfull vinfull tumra_core

* ECO MODE
vsupplyeco supplyeco 0 pwl(0 0 10u {vdd})
rsupplyeco supplyeco vineco 0.1
vrefeco refeco 0 1.2
rrefeco refeco vrefeco 10k
recolevel supplyeco ecoeco 1k
couteco vouteco 0 100p
vloadeco leveleco 0 pwl(0 0 150u 0 151u 0.3m 300u 0.3m 301u 3m)
bloadeco vouteco 0 i = v(leveleco) * tanh(v(vouteco) / 0.1)
vsenseeco vrbeco vrbeaeco 0
xeco vineco 0 vrefeco ecoeco vouteco vouteco vrbeco vrbeaeco vrbeco vineco tumra_core

.control
save v(voutfull) v(vouteco) i(vsensefull) i(vsenseeco)
tran 50n 450u
write function.raw v(voutfull) v(vouteco) i(vsensefull) i(vsenseeco)
.endc
.end
