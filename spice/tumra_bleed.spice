.subckt tumra_bleed vout vss
* 3.0 uA at 1.2 V at typical, about 250 squares of rhigh in two 0.5 um legs
* Legs of 62 um, not 58 um. The 0.4 um pass device leaves vout 0.3 mV higher at no load, and
* the 0.2 uA more that the shunt then draws comes out of the bleed.
xr1 vout mid vss rhigh w=0.5u l=62u
xr2 mid vss vss rhigh w=0.5u l=62u
.ends tumra_bleed
