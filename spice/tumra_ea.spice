.subckt tumra_ea vin vss vrb vfb nb_ea pb_ea mode_eco mode_full gate

* STABILITY
* Two-node loop (gate Cg, vout Cout and Go, coupled by Cgd and gmp) keeps
* 45 degrees while Gm gmp Cg Cout <= (Go Cg + gmp Cgd)^2.
* Typical figures: Cg 3.6 pF, Cgd 0.6 pF, Go 138 uS full and 15 uS eco.
* Bleed-only load (gmp 0.32 mS full, 0.12 mS eco) allows
*   full Gm <= 4.1 uS at 100 pF and 41 uS at 10 pF
*   eco  Gm <= 0.37 uS at 100 pF and 3.7 uS at 10 pF
* Worst load (gmp = Go Cg / Cgd, near 33 uA in full) allows Gm <= 4 Go Cgd / Cout
*   full Gm <= 3.3 uS at 100 pF and 33 uS at 10 pF
*   eco  Gm <= 0.36 uS at 100 pF and 3.6 uS at 10 pF, below bleed-only load
* The idle Gm is 1.95 uS full and 0.17 uS eco.
* mode_eco is not used, because every mode switch sits near vss and an NMOS passes it.

* REFERENCE INPUT FEED
* 2 IB into vrb so that the reference buffer idles at zero output current
xmfeed1 vrb pb_ea vin vin sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmfeed2 vrb pb_ea vin vin sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* LEVEL SHIFTERS
* 90 squares, near weak inversion at 1.5 uA
xm2 shift_ref shift_ref vrb vrb sg13_hv_pmos w=45u l=0.5u ng=4 as=11.93p ad=8.55p ps=69.62u pd=46.52u
xm3 shift_fb shift_fb vfb vrb sg13_hv_pmos w=45u l=0.5u ng=4 as=11.93p ad=8.55p ps=69.62u pd=46.52u
* one nb_ea unit each, IB
xmsink2 shift_ref nb_ea vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmsink3 shift_fb nb_ea vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* INPUT PAIR
* matched to the level shifters, so each idles at IB
* The devices with their source at vfb have their well at vrb. With the well at vfb, a
* collapsed vout let M1 conduct in reverse from up into vfb, and the loop latched at 0 V.
xm1 up shift_ref vfb vrb sg13_hv_pmos w=45u l=0.5u ng=4 as=11.93p ad=8.55p ps=69.62u pd=46.52u
xm4 down shift_fb vrb vrb sg13_hv_pmos w=45u l=0.5u ng=4 as=11.93p ad=8.55p ps=69.62u pd=46.52u

* SHUNT CONDUCTANCE AT VFB
* 4x input device, 4 IB of source-input conductance for Go
xmshunt vss shift_ref vfb vrb sg13_hv_pmos w=180u l=0.5u ng=16 as=37.58p ad=34.2p ps=209.2u pd=186.1u

* LCMFB CORE
* 100 squares, deep weak inversion keeps the triode gate stack low
xm6 up common vss vss sg13_hv_nmos w=100u l=1u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
xm7 down common vss vss sg13_hv_nmos w=100u l=1u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
* short and wide triode devices, about 1.5 times the design R at Vds near 0
xmr1 up rgate common vss sg13_hv_nmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmr2 down rgate common vss sg13_hv_nmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
* 1 Mohm, three times the eco design R, bounds R when the triode gate runs out
xr1 up common vss rhigh w=0.5u l=340u
xr2 down common vss rhigh w=0.5u l=340u
* 72 kohm added in full mode, bound three times the full design R
xr1full up full_up vss rhigh w=0.5u l=24.3u
xr2full down full_down vss rhigh w=0.5u l=24.3u
* 5u/0.5u switches, about 7 kohm on at 1.5 V, ss, -40 C by hand estimate, a tenth of the 72 kohm
xsw1 full_up mode_full common vss sg13_hv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xsw2 full_down mode_full common vss sg13_hv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* OUTPUT STAGE
* The 1:25 copies idle at IB/25 for a small Gm. Under a large error the
* triode resistors saturate and d6/d7 swing to about 1 V, which drives these
* small devices into strong inversion for the slew current.
xm5 mirror up out_tail vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm8 gate down out_tail vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 10 squares, L 1 um for output resistance at the gate
xm9 mirror mirror vin vin sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm10 gate mirror vin vin sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* Shared source resistor caps the output current (pull-down 1.7 uA eco and 15 uA
* full, pull-up 4.5 uA eco and 46 uA full).
* Without it the loop limit-cycled after start-up and on load steps.
xrtail out_tail vss vss rhigh w=0.5u l=57.5u
xrtailfull out_tail tail_full vss rhigh w=0.5u l=2.84u
* same switch size as the LCMFB switches
xswtail tail_full mode_full vss vss sg13_hv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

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
xmref2 ref_low ref_low vss vss sg13_hv_nmos w=50u l=1u ng=5 as=11p ad=11p ps=62.2u pd=62.2u

* Replica branch. The common-gate device holds the replica triode at the Rref drop,
* and its gate node drives the LCMFB triode gates. It clamps at vin.
* two stacked pb_ea units, IB/2, as in the reference branch
xmprep1 rep_stack pb_ea vin vin sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmprep2 rgate pb_ea rep_stack vin sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmcg rgate ref_top rep_top vss sg13_hv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* copy of the LCMFB triode device, same size
xmrrep rep_top rgate rep_low vss sg13_hv_nmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
* copy of xmref2, half of M6
xmrep rep_low rep_low vss vss sg13_hv_nmos w=50u l=1u ng=5 as=11p ad=11p ps=62.2u pd=62.2u

.ends tumra_ea
