.subckt tumra_bleed vout vss
* 3.0 uA at 1.2 V at typical, about 250 squares of rhigh in two 0.5 um legs
* sized so that bleed and shunt together stay within the full-mode no-load budget
xr1 vout mid vss rhigh w=0.5u l=62u
xr2 mid vss vss rhigh w=0.5u l=62u
.ends tumra_bleed
