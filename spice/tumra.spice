.subckt tumra_core vin vss vref eco vout vfb vrb vrb_ea fb_ref vin_bias
xbias vin_bias vss eco nb_ref nb_ea pb_ea mode_eco mode_full tumra_bias
xrefbuf vin vss vref fb_ref nb_ref mode_full vrb tumra_refbuf
xea vin vss vrb_ea vfb nb_ea pb_ea mode_eco mode_full gate tumra_ea
xpass vin gate vout tumra_pass
xbleed vout vss tumra_bleed

* WIRE LOADS
* gate and vout run along the 3.6 mm pass array, about 300 um of Metal2 each
xwgate gate vss cparasitic c=60f
xwvout vout vss cparasitic c=60f
xwvfb vfb vss cparasitic c=30f
xwvrb vrb vss cparasitic c=10f
xwvrbea vrb_ea vss cparasitic c=10f
xwfbref fb_ref vss cparasitic c=10f
xwvref vref vss cparasitic c=15f
xwnbref nb_ref vss cparasitic c=15f
xwnbea nb_ea vss cparasitic c=10f
xwpbea pb_ea vss cparasitic c=10f
xwmodeeco mode_eco vss cparasitic c=10f
xwmodefull mode_full vss cparasitic c=10f
.ends tumra_core

.subckt tumra vin vss vref eco vout
xcore vin vss vref eco vout vout vrb vrb vrb vin tumra_core
.ends tumra
