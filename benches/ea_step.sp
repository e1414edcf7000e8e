* TUMRA error amplifier driving the pass device, error steps and ramps
.include spice/tumra.spice
.param eco=0
.param gate_drop=0.6

* SUPPLY AND INPUTS
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 0.1
vreference reference 0 1.2
rreference reference vref 10k
veco ecolevel 0 pwl(0 0 10u 'eco*vdd')
reco ecolevel eco 1k

* BIAS AND REFERENCE
xbias vin 0 eco nb_ref nb_ea pb_ea mode_eco mode_full tumra_bias
xrefbuf vin 0 vref vrb nb_ref mode_full vrb tumra_refbuf

.include benches/ea_events.inc
.end
