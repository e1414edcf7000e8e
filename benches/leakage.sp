* TUMRA pass device leakage against the bleed
.include spice/tumra.spice

* PASS DEVICE OFF, 1.3 V ACROSS
vsupply vin 0 {vdd}
vout vout 0 '{vdd} - 1.3'
xpass vin vin vout tumra_pass

* BLEED AT 1.2 V
vbleed bleedtop 0 1.2
xbleed bleedtop 0 tumra_bleed

.control
op
let leak_ua = i(vout) * 1e6
let bleed_ua = -i(vbleed) * 1e6
let bleed_ratio = bleed_ua / leak_ua
print leak_ua bleed_ua bleed_ratio
.endc
.end
