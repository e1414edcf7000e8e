* amplifier fragment with two different devices from conv to conv_mirror, and a core with two amplifiers
.subckt tumra_ea vin vss vrb nb_ea gate
X1 conv_tail nb_ea vss vss sg13_hv_nmos w=2u l=2u
X2 conv_mirror conv conv_tail vss sg13_hv_nmos w=4u l=2u
X3 conv_mirror conv vss vss sg13_hv_nmos w=1u l=2u
X4 conv_gate vrb conv_tail vss sg13_hv_nmos w=4u l=2u
X5 conv_mirror conv_mirror vin vin sg13_hv_pmos w=4u l=2u
X6 conv_gate conv_mirror vin vin sg13_hv_pmos w=4u l=2u
X7 conv conv_gate vin vin sg13_hv_pmos w=8u l=2u
X8 conv vss vss rppd l=57.7u w=0.5u b=19
.ends tumra_ea

.subckt tumra_core vin vss vrb gate
xea vin vss vrb nb_ea gate tumra_ea
xspare vin vss vrb nb_ea spare tumra_ea
.ends tumra_core
