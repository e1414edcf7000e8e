* amplifier fragment whose limiter input device has its gate on the wrong net
.subckt tumra_ea vin vss vrb nb_ea gate
X1 conv_tail nb_ea vss vss sg13_hv_nmos w=2u l=2u
X2 conv_mirror conv_tail conv_tail vss sg13_hv_nmos w=4u l=2u
X3 conv_gate vrb conv_tail vss sg13_hv_nmos w=4u l=2u
X4 conv_mirror conv_mirror vin vin sg13_hv_pmos w=4u l=2u
X5 conv_gate conv_mirror vin vin sg13_hv_pmos w=4u l=2u
X6 conv conv_gate vin vin sg13_hv_pmos w=8u l=2u
X7 conv vss vss rppd l=57.7u w=0.5u b=19
X8 conv_gate conv cap_cmim l=18u w=18u
.ends tumra_ea
