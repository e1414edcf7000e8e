.subckt tumra_refbuf vin vss vref fb_ref nb_ref mode_full vrb

* TAIL
* four fingers of the nb_ref unit, 4 IB
xtail tail nb_ref vss vss sg13_hv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
* two more units in full mode, 6 IB
xtailfull tail_full nb_ref vss vss sg13_hv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* switch, a few mV at 3 uA
xtailswitch tail mode_full tail_full vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* INPUT PAIR
* 40 squares each, VGS 0.79 V at 2 IB, ss, -40 C
* Keep L at 2 um. At 1 um the offset that follows vin doubles to about 5 mV at 2.5 V.
xinp mirror vref tail vss sg13_hv_nmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
xinn vrb fb_ref tail vss sg13_hv_nmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u

* MIRROR LOAD
* 20 squares each, VSG 0.84 V at 2 IB, ss, -40 C
xload mirror mirror vin vin sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xout vrb mirror vin vin sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* RESERVOIR
* permanent part, hv NMOS gate in inversion at 1.2 V, about 4.4 pF, held small for the eco start-up
xcperm vss vrb vss vss sg13_hv_nmos w=80u l=13u ng=8 as=17.2p ad=14.2p ps=100.3u pd=80.3u
* switched part, 8 x 8 pF cmim, bottom plate on the switch
xcres1 vrb res_plate cap_cmim w=73u l=73u
xcres2 vrb res_plate cap_cmim w=73u l=73u
xcres3 vrb res_plate cap_cmim w=73u l=73u
xcres4 vrb res_plate cap_cmim w=73u l=73u
xcres5 vrb res_plate cap_cmim w=73u l=73u
xcres6 vrb res_plate cap_cmim w=73u l=73u
xcres7 vrb res_plate cap_cmim w=73u l=73u
xcres8 vrb res_plate cap_cmim w=73u l=73u
* 0.1 kohm at 1.5 V, ss, -40 C, 7 ns with the 64 pF
xcsw res_plate mode_full vss vss sg13_hv_nmos w=30u l=0.5u ng=3 as=6.8p ad=5.1p ps=42.72u pd=30.56u

.ends tumra_refbuf
