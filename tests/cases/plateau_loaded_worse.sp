* loaded plateau 300 mV peak to peak at a mean 110 mV low, released 10 mV at 15 mV high
bvout vout 0 v = 'time < 61u ? 1.2 : time < 101u ? 1.09 + 0.15*sin(2*pi*2e6*time) : 1.215 + 0.005*sin(2*pi*2e6*time)'
.control
save v(vout)
tran 5n 132u
write plateau.raw v(vout)
.endc
.end
