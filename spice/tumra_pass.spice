.subckt tumra_pass vin gate vout
* 30 mA at 0.3 V dropout with the gate at 0.25 V, ss, 1.5 V
* 3.0 mm gave 27.8 mA there, so 3.6 mm in 360 fingers of 10 um
* L at the kit's 0.4 um minimum. At 0.45 um the gate moved too slowly for a 0 to 30 mA
* step into 10 pF at slow_hot (379 mV of undershoot).
xm1 vout gate vin vin sg13_hv_pmos w=3600u l=0.4u ng=360 as=687p ad=684p ps=3.757m pd=3.737m
.ends tumra_pass
