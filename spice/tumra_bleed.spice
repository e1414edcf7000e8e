.subckt tumra_bleed vout vss
* 3.5 uA at 1.2 V, 343 kohm, about 250 squares of rhigh in two 0.5 um legs
xr1 vout mid vss rhigh w=0.5u l=58u
xr2 mid vss vss rhigh w=0.5u l=58u
.ends tumra_bleed
