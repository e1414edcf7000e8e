* amplifier fragment with both inner loops, as an extraction writes it
.subckt tumra_ea vin vss vrb nb_ea gate
* limiter reference
X1 conv_tail nb_ea vss vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=2u
X2 conv_mirror conv conv_tail vss sg13_hv_nmos ad=1.36p pd=8.68u
+ as=1.36p ps=8.68u w=4u l=2u
X3 conv_gate vrb conv_tail vss sg13_hv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=2u
X4 conv_mirror conv_mirror vin vin sg13_hv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=2u
X5 conv_gate conv_mirror vin vin sg13_hv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=2u
X6 conv conv_gate vin vin sg13_hv_pmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=2u
X7 conv_low conv vss rppd l=57.7u w=0.5u b=19
X8 conv_gate conv cap_cmim l=18u w=18u
* triode gate replica, its triode in two fingers, one written source first
X9 rgate pb_ea vin vin sg13_hv_pmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=2u
X10 rgate ref_top rep_top vss sg13_hv_nmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=1u
X11 rep_top rgate rep_low vss sg13_hv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=0.5u
X12 rep_low rgate rep_top vss sg13_hv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=0.5u
X13 up rgate common vss sg13_hv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=0.5u
X14 down rgate common vss sg13_hv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=0.5u
X15 rep_low rep_low vss vss sg13_hv_nmos ad=3.4p pd=20.68u as=6.8p ps=42.72u w=30u l=0.5u
Cw0 conv conv_mirror 1.8e-14
Cw1 rgate vss 5e-15
.ends tumra_ea

.subckt tumra_core vin vss vrb gate
xbias vin vss nb_ea tumra_bias
xea vin vss vrb nb_ea gate tumra_ea
xwgate gate vss cparasitic c=60f
.ends tumra_core
