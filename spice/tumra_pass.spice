.subckt tumra_pass vin gate vout
* 30 mA at 0.3 V dropout with the gate at 0.25 V, ss, 1.5 V: 3.6 mm in 360 fingers of 10 um
* L at the kit's 0.4 um minimum, the least gate charge for the 30 mA step into 10 pF at slow_hot
xm1 vout gate vin vin sg13_hv_pmos w=3600u l=0.4u ng=360 as=687p ad=684p ps=3.757m pd=3.737m
.ends tumra_pass
