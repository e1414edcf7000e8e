.subckt tumra_ea vin vss vrb vfb nb_ea pb_ea mode_eco mode_full gate

* REFERENCE INPUT FEED
* one IB each for M2, M4 and the shunt diode, so the reference buffer idles at zero output current
xmfeed1 vrb pb_ea vin vin sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmfeed2 vrb pb_ea vin vin sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmfeed3 vrb pb_ea vin vin sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* LEVEL SHIFTERS
* 90 squares, near weak inversion at 1.5 uA
* M3's well at its own source, so that shift_fb follows vfb without body effect
xm2 shift_ref shift_ref vrb vrb sg13_hv_pmos w=45u l=0.5u ng=4 as=11.93p ad=8.55p ps=69.62u pd=46.52u
xm3 shift_fb shift_fb vfb vfb sg13_hv_pmos w=45u l=0.5u ng=4 as=11.93p ad=8.55p ps=69.62u pd=46.52u
* one nb_ea unit each, IB
xmsink2 shift_ref nb_ea vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmsink3 shift_fb nb_ea vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Carries a falling vfb onto M4's gate, which M3 alone leaves to its IB sink. 1.9 pF takes
* about nine tenths of the edge against the gates and the drawn wiring.
xcshift vfb shift_fb cap_cmim w=36u l=36u

* INPUT PAIR
* matched to the level shifters, so each idles at IB
* Wells at vrb, not vfb, so that a collapsed vout cannot forward-bias up into vfb
xm1 up shift_ref vfb vrb sg13_hv_pmos w=45u l=0.5u ng=4 as=11.93p ad=8.55p ps=69.62u pd=46.52u
xm4 down shift_fb vrb vrb sg13_hv_pmos w=45u l=0.5u ng=4 as=11.93p ad=8.55p ps=69.62u pd=46.52u

* SHUNT CONDUCTANCE AT VFB
* Own diode and sink, so that vfb does not couple through the shunt's gate into M1's gate.
xmshuntref shift_shunt shift_shunt vrb vrb sg13_hv_pmos w=12u l=0.5u ng=2 as=3.48p ad=1.92p ps=18.96u pd=6.32u
xmsinkshunt shift_shunt nb_ea vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 17 diodes, about 27 uA in full mode, for Go at fast_cold with 100 pF
xmshunt vss shift_shunt vfb vrb sg13_hv_pmos w=204u l=0.5u ng=17 as=29.13p ad=29.13p ps=229.0u pd=229.0u

* LCMFB CORE
* 120 squares, weak inversion, six times the output devices
xm6 up common vss vss sg13_hv_nmos w=60u l=0.5u ng=6 as=11.4p ad=10.2p ps=76.8u pd=68.4u
xm7 down common vss vss sg13_hv_nmos w=60u l=0.5u ng=6 as=11.4p ad=10.2p ps=76.8u pd=68.4u
* short and wide triode devices, about 1.5 times the design R at Vds near 0
xmr1 up rgate common vss sg13_hv_nmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmr2 down rgate common vss sg13_hv_nmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
* 1 Mohm, three times the eco design R, bounds R when the triode gate runs out
xr1 up common vss rhigh w=0.5u l=340u
xr2 down common vss rhigh w=0.5u l=340u
* Full mode: 17 kohm up, 34 kohm down. The smaller up side offsets M1's forward body
* bias, and the pair holds the idle Gm for the phase margin at fast_cold, 100 pF.
xr1full up full_up vss rhigh w=0.5u l=6.3u
xr2full down full_down vss rhigh w=0.5u l=12.6u
* 20u/0.5u switches, about a tenth of the full-mode resistors
xsw1 full_up mode_full common vss sg13_hv_nmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xsw2 full_down mode_full common vss sg13_hv_nmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* OUTPUT STAGE
* 20 squares for 42 uA at slow_cold with the down node below vrb
xm5 mirror up limit_up vss sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm8 gate down limit_down vss sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 42 uA at VSG under 1 V, ss, -40 C, L 0.7 um for speed at the mirror node
xm9 mirror mirror vin vin sg13_hv_pmos w=30u l=0.7u ng=2 as=6.6p ad=5.1p ps=35.88u pd=20.68u
xm10 gate mirror vin vin sg13_hv_pmos w=30u l=0.7u ng=2 as=6.6p ad=5.1p ps=35.88u pd=20.68u

* OUTPUT CURRENT LIMITERS
* 21 and 22 limit units in series with the output devices' sources, all referred to out_tail
xmlimup limit_up limit out_tail vss sg13_hv_nmos w=42u l=1u ng=21 as=8.82p ad=8.4p ps=84.84u pd=84u
xmlimdown limit_down limit out_tail vss sg13_hv_nmos w=44u l=1u ng=22 as=9.24p ad=8.8p ps=88.88u pd=88u
* limit diode: 36 units, six in series six times, the W/L of one unit at 36 times its area for matching
xmlimdiode1 limit limit limit_mid1 vss sg13_hv_nmos w=12u l=1u ng=6 as=2.72p ad=2.04p ps=18.72u pd=14.04u
xmlimdiode2 limit_mid1 limit limit_mid2 vss sg13_hv_nmos w=12u l=1u ng=6 as=2.72p ad=2.04p ps=18.72u pd=14.04u
xmlimdiode3 limit_mid2 limit limit_mid3 vss sg13_hv_nmos w=12u l=1u ng=6 as=2.72p ad=2.04p ps=18.72u pd=14.04u
xmlimdiode4 limit_mid3 limit limit_mid4 vss sg13_hv_nmos w=12u l=1u ng=6 as=2.72p ad=2.04p ps=18.72u pd=14.04u
xmlimdiode5 limit_mid4 limit limit_mid5 vss sg13_hv_nmos w=12u l=1u ng=6 as=2.72p ad=2.04p ps=18.72u pd=14.04u
xmlimdiode6 limit_mid5 limit out_tail vss sg13_hv_nmos w=12u l=1u ng=6 as=2.72p ad=2.04p ps=18.72u pd=14.04u
* Eco mode: a shared 156 kohm source resistor softens the transfer against the eco limit
* cycle at 0.3 mA, shorted in full mode
xrtail out_tail vss vss rhigh w=0.5u l=57.5u
xswtail out_tail mode_full vss vss sg13_hv_nmos w=40u l=0.5u ng=2 as=7.8p ad=6.8p ps=51.12u pd=40.68u
* eco reference, two pb_ea units, about 4 uA of cap before the source resistor
xmlimeco lim_eco pb_ea vin vin sg13_hv_pmos w=16u l=2u ng=2 as=3.68p ad=2.72p ps=20.68u pd=16.68u
xswlimeco limit mode_full lim_eco vin sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* FLAT REFERENCE
* vrb across 1.13 Mohm of rhigh over a 72 kohm rppd tap, sensed by a gate only, since the
* reference buffer cannot source DC current
xmconvtail conv_tail nb_ea vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmconvinm conv_mirror conv conv_tail vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmconvinp conv_gate vrb_slow conv_tail vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmconvload conv_mirror conv_mirror vin vin sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmconvout conv_gate conv_mirror vin vin sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* about 1 uA
xmconvsrc conv conv_gate vin vin sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* The tap's share of vrb is rppd over rhigh. It rises at the low resistor corners and with
* temperature, which takes out the rppd spread of the cap and steepens its fall to the cold.
xrconv conv cap_tap vss rhigh w=0.5u l=104.5u b=3
* 72 kohm, about 0.65 of the pair's offset at 27 C
xrtap cap_tap conv_low vss rppd w=1u l=46.7u b=5
* eco mode: string open. 20u/0.5u, under 1 % of the tap's drop.
xswconv conv_low mode_full vss vss sg13_hv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u
* Eco mode: conv_gate parked at vin, loop idle. Same 2u/0.5u as xswlimeco, far
* stronger than the pair's tail that it holds off.
xswconvpark conv_gate mode_full vin vin sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Senses vrb through a 1 us filter, so that the flat current does not follow vrb's sag in a step.
xrconvfilter vrb vrb_slow vss rhigh w=0.5u l=92u b=3
xcconvfilter vrb_slow vss cap_cmim w=26u l=26u
* Miller compensation across the source device
xcconv conv_gate conv_null cap_cmim w=18u l=18u
* Nulling resistor, 100 kohm, above 1/gm of xmconvsrc at every corner
xrnull conv_null conv vss rppd w=0.5u l=48u b=3

* CAP REFERENCE
* The pair's offset n UT ln(24), less the tap, across rppd, copied four times into the limit diode.
* The cap falls about 1.8 times from 125 to -40 C and holds over the resistor corners.
* IB/8 tail
xmcreftail cref_tail pb_ea vin vin sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 2 and 8 units of 10u/4u, weak inversion, sized for offset. Wells at vin lift the sources,
* which leaves the loads their headroom.
xmcrefa cref_diode vss cref_tail vin sg13_hv_pmos w=20u l=4u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u
xmcrefb cref_out ptat cref_tail vin sg13_hv_pmos w=80u l=4u ng=8 as=17p ad=13.6p ps=103.4u pd=82.72u
* 6:1 mirror of 12u/6u units, which sets the density ratio at 24
xmcrefla cref_diode cref_diode vss vss sg13_hv_nmos w=72u l=6u ng=6 as=16.32p ad=12.24p ps=99.36u pd=74.52u
xmcreflb cref_out cref_diode vss vss sg13_hv_nmos w=12u l=6u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
* dominant pole, 1 pF
xccref cref_out vss cap_cmim w=26u l=26u
* gain device at the source's current, 2u/2u
xmcrefgain cref_gate cref_out cref_gsrc vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 4u/8u units, about 0.2 V of overdrive for matching: diode, source and four for the copy
xmcrefdiode cref_gate cref_gate vin vin sg13_hv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcrefsrc ptat cref_gate vin vin sg13_hv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcrefcopy limit cref_gate vin vin sg13_hv_pmos w=16u l=8u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u
* 139 kohm sets the scale: about 40 uA at slow_hot
xrcref ptat cap_tap vss rppd w=0.5u l=45.5u b=5
* eco mode: gate parked at vin and the gain branch open. 2u/0.5u as xswlimeco, against at most
* 0.5 uA in the gain branch.
xswcrefpark cref_gate mode_full vin vin sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xswcrefgain cref_gsrc mode_full vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Eco mode: ptat held at vss, which ties the string and the tap to vss, and the pair's larger side
* then carries most of the tail into cref_out. cref_out rests on a replica of the gain device,
* 1/8 of its W/L, 40 to 125 mV below its full-mode level, so that the loop restarts within about
* 2 us of a change to full mode. Held at vss, cref_out took up to 25 us to slew its 1 pF.
* 2u/0.5u switches as above: xswptatpin carries no current, xswcrefoff the IB/8 tail.
xswptatpin ptat mode_eco vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xswcrefoff cref_out mode_eco cref_park vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcrefrep cref_park cref_park vss vss sg13_hv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* TRIODE GATE REPLICA
* Reference branch at IB/2 (stacked units), Rref drop plus two diodes
xmpref1 ref_stack pb_ea vin vin sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmpref2 ref_top pb_ea ref_stack vin sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* matched to the common-gate device xmcg, so the replica triode sees the Rref drop
xmref1 ref_top ref_top ref_mid vss sg13_hv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* 624 kohm eco, 41 kohm full
xrref ref_mid ref_low vss rhigh w=0.5u l=211u
xrreffull ref_mid ref_full vss rhigh w=0.5u l=15u
* same switch size as the LCMFB switches
xswref ref_full mode_full ref_low vss sg13_hv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* half of M6 at half its current
xmref2 ref_low ref_low vss vss sg13_hv_nmos w=30u l=0.5u ng=3 as=6.8p ad=3.4p ps=42.72u pd=20.68u

* Replica branch. The common-gate device holds the replica triode at the Rref drop,
* and its gate node drives the LCMFB triode gates. It clamps at vin.
* two stacked pb_ea units, IB/2, as in the reference branch
xmprep1 rep_stack pb_ea vin vin sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmprep2 rgate pb_ea rep_stack vin sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmcg rgate ref_top rep_top vss sg13_hv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* copy of the LCMFB triode device, same size
xmrrep rep_top rgate rep_low vss sg13_hv_nmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
* copy of xmref2, half of M6
xmrep rep_low rep_low vss vss sg13_hv_nmos w=30u l=0.5u ng=3 as=6.8p ad=3.4p ps=42.72u pd=20.68u

.ends tumra_ea
