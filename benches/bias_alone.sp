* TUMRA bias alone, start-up from a 10 us input ramp into the error amplifier's nb_ea sinks

* SUPPLY AND MODE
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 0.1
veco ecolevel 0 pwl(0 0 10u 'eco*vdd')
reco ecolevel eco 1k

xdut vin 0 eco nb_ref nb_ea pb_ea mode_eco mode_full tumra_bias

* CONSUMERS
* the two nb_ea sinks of the error amplifier, drains held at vin through the sense source
vsenseea vin sinkdrain 0
xsink1 sinkdrain nb_ea 0 0 sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsink2 sinkdrain nb_ea 0 0 sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* the reference buffer's tail on nb_ref and one pb_ea source pair of the error amplifier
xtail vin nb_ref 0 0 sg13_hv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xfeed 0 pb_ea vin vin sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* mode switch gates of the error amplifier
xmodefull1 0 mode_full 0 0 sg13_hv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmodefull2 0 mode_full 0 0 sg13_hv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmodeeco vin mode_eco vin vin sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
save i(vsenseea)
tran 20n 80u
write bias_alone.raw i(vsenseea)
.endc
.end
