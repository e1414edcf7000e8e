* REGULATING STATE
* Node sets for the operating point of tumra_core as xdut. Eco mode has non-regulating
* solutions that ngspice's default start and its 10 us transient fallback can reach (vout 0.2 to
* 0.9 V). conv_gate and cref_gate at vin (parked in eco mode) and the switched plate at vss, as in the settled
* state, select the regulating one in both modes.
.nodeset v(vout)=1.2 v(vrb)=1.2 v(xdut.xrefbuf.res_plate)=0 v(xdut.xea.conv_gate)={vdd} v(xdut.xea.cref_gate)={vdd}
