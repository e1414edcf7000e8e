.subckt tumra_pass vin gate vout
* 3.6 mm met 30 mA at 0.3 V dropout (ss, 1.5 V, gate 0.25 V). 5.04 mm for its own Cgd,
* whose gmp Cgd damping stops the large-signal limit cycle at slow_cold from 1 to 14 mA.
xm1 vout gate vin vin sg13_hv_pmos w=5040u l=0.45u ng=504 as=962p ad=958p ps=5.260m pd=5.232m
.ends tumra_pass
