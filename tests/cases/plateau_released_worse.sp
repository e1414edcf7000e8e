* loaded plateau 8 mV peak to peak at 20 mV low, released 40 mV at 50 mV high
bvout vout 0 v = 'time < 61u ? 1.2 : time < 101u ? 1.18 + 0.004*sin(2*pi*2e6*time) : 1.25 + 0.02*sin(2*pi*2e6*time)'
.control
save v(vout)
tran 5n 132u
write plateau.raw v(vout)
.endc
.end
