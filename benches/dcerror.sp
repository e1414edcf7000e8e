* TUMRA output error over a DC load sweep
.include spice/tumra.spice
.csparam load_max='30m - 27m*eco'

* SUPPLY AND INPUTS
vsupply vin 0 {vdd}
vreference reference 0 1.2
rreference reference vref 10k
veco ecolevel 0 'eco*vdd'
reco ecolevel eco 1k

cout vout 0 100p
* current sink with compliance: exact above 0.3 V, draws nothing at 0 V like a real load
vload level 0 dc 0
bload vout 0 i = v(level) * tanh(v(vout) / 0.1)
xdut vin 0 vref eco vout tumra

* started state for the operating point, since the sweep must not begin from a stalled loop
.nodeset v(vout)=1.2 v(xdut.vrb)=1.2

.control
* Eco at slow_cold idles at a few nA, where Newton's method often fails. The default 10 us
* transient fallback then leaves a half-started loop at some sweep points, so it runs 100 us.
optran 1 1 1 100n 100u 0
save v(vout)
let load_step = load_max / 30
dc vload 0 $&load_max $&load_step
write dcerror.raw v(vout)
.endc
.end
