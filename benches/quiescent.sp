* TUMRA no-load input current, both modes
.include spice/tumra.spice

* FULL MODE
vsupplyfull supplyfull 0 pwl(0 0 10u {vdd})
rsupplyfull supplyfull vinfull 0.1
vreffull reffull 0 1.2
rreffull reffull vreffull 10k
recofull 0 ecofull 1k
coutfull voutfull 0 100p
xfull vinfull 0 vreffull ecofull voutfull tumra

* ECO MODE
vsupplyeco supplyeco 0 pwl(0 0 10u {vdd})
rsupplyeco supplyeco vineco 0.1
vrefeco refeco 0 1.2
rrefeco refeco vrefeco 10k
recolevel supplyeco ecoeco 1k
couteco vouteco 0 100p
xeco vineco 0 vrefeco ecoeco vouteco tumra

.control
save i(vsupplyfull) i(vsupplyeco)
tran 50n 300u
write quiescent.raw i(vsupplyfull) i(vsupplyeco)
.endc
.end
