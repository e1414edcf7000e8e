* TUMRA error amplifier with its bias only, driving the pass device, error steps and ramps
.include spice/tumra.spice
* the amplifier's next stage, simulated as schematics
.include spice/tumra_pass.spice
.include spice/tumra_bleed.spice
.param eco=0
.param gate_drop=0.6

* SUPPLY AND INPUTS
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 0.1
vreference reference 0 1.2
rreference reference vrb 10k
veco ecolevel 0 pwl(0 0 10u 'eco*vdd')
reco ecolevel eco 1k

* BIAS AND REFERENCE
xbias vin 0 eco nb_ref nb_ea pb_ea mode_eco mode_full tumra_bias
* The reference buffer is not drawn, so its full-mode reservoir (64 pF of cmim and 4.4 pF of
* gate) stands in, fed from the reference through 10 kohm.
xreservoir1 vrb 0 cap_cmim w=73u l=73u
xreservoir2 vrb 0 cap_cmim w=73u l=73u
xreservoir3 vrb 0 cap_cmim w=73u l=73u
xreservoir4 vrb 0 cap_cmim w=73u l=73u
xreservoir5 vrb 0 cap_cmim w=73u l=73u
xreservoir6 vrb 0 cap_cmim w=73u l=73u
xreservoir7 vrb 0 cap_cmim w=73u l=73u
xreservoir8 vrb 0 cap_cmim w=73u l=73u
xreservoirgate 0 vrb 0 0 sg13_hv_nmos w=80u l=13u ng=8 as=17.2p ad=14.2p ps=100.3u pd=80.3u

.include benches/ea_events.inc
.end
