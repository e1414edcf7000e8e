.subckt tumra_bias vin vss eco nb_ref nb_ea pb_ea mode_eco mode_full

* MODE INVERTERS
* minimum size, gate loads only
xinv1n mode_full eco vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv1p mode_full eco vin vin sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinv2n mode_eco mode_full vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv2p mode_eco mode_full vin vin sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* BETA MULTIPLIER
* Units are kept small because pcore and ncore each carry about 30 unit gates and must settle from a 10 us ramp.
* The NMOS unit has L = 4 um to hold the pb_ea sink within 3 % of the nb legs at typical.
xcorep1 ncore pcore vin vin sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcorep2 pcore pcore vin vin sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Holds pcore closer to vin through a 0.9 V/us line step, where it lagged by 50 mV and starved the core.
* Larger slows the bias start-up past 20 us at slow_cold.
xpcorecap vin pcore vin vin sg13_hv_pmos w=30u l=10u ng=3 as=6.6p ad=5.1p ps=37.3u pd=20.7u
xcoren1 ncore ncore vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* 8 units against one
xcoren2 pcore ncore degen vss sg13_hv_nmos w=16u l=4u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u

* about 645 kohm, set for 0.1 uA
xdegen degen vss vss rhigh w=0.5u l=21.2u b=9

* START-UP
* The kick pulls pcore to vss rather than lifting ncore, because a core left to slew pcore on its own
* current took more than 20 us. The sense device is 32 core units in W/L so that it still holds kick low
* at ff, -40 C and 2.5 V with wcs rhigh, where the core current is lowest and the pull-up strongest.
* The pull-up's gate is at vss, not ncore. On ncore its 25 um2 gate coupled a falling vin into the core,
* and a 0.9 V/us line step fired the kick.
xkickp kick vss vin vin sg13_hv_pmos w=0.5u l=50u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* rides out a dip of ncore during a line step
xkickcap vss kick vss vss sg13_hv_nmos w=20u l=10u ng=2 as=4.4p ad=3.4p ps=25.3u pd=10.34u
xkickn kick ncore vss vss sg13_hv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xinject pcore kick vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ECO LEGS
* one unit each
xrefp nb_ref pcore vin vin sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xeap nb_ea pcore vin vin sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsinkn pb_ea ncore vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* FULL MODE LEGS
* 14 more units, 15 IB in full mode
xrefboost ref_boost pcore vin vin sg13_hv_pmos w=28u l=2u ng=14 as=5.92p ad=5.32p ps=37.92u pd=33.32u
xrefswitch nb_ref mode_eco ref_boost vin sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xeaboost ea_boost pcore vin vin sg13_hv_pmos w=28u l=2u ng=14 as=5.92p ad=5.32p ps=37.92u pd=33.32u
xeaswitch nb_ea mode_eco ea_boost vin sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsinkboost sink_boost ncore vss vss sg13_hv_nmos w=28u l=4u ng=14 as=5.92p ad=5.32p ps=37.92u pd=33.32u
xsinkswitch pb_ea mode_full sink_boost vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* OUTPUT DIODES
* consumer units
xrefdiode nb_ref nb_ref vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xeadiode nb_ea nb_ea vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpbdiode pb_ea pb_ea vin vin sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

.ends tumra_bias
