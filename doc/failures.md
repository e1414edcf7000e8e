# Design failures

Each entry is a failure met while designing, with its cause and fix.

## Reference buffer loop gain below one in full mode

The input pair at 10 squares ran in moderate inversion at 2 IB, and its transconductance fell
below the conductance that the error amplifier's source input presents at vrb. The mid-band
loop gain was 0.86, so the only unity crossing was far below the band. The pair went to 40
squares (80u/2u), which puts it in weak inversion and gives a mid-band gain of 1.1 to 1.6.

## Reference buffer offset following vin

At L = 1 um the two input devices' different drain voltages moved the offset by up to 6.7 mV
at fast_hot as vin rose. L = 2 um halved it to within 2.8 mV over the corners. The mirror's L
made almost no difference.

## Bias start-up too slow

The first start-up leg injected current into the core's NMOS node and released early, leaving
the core to slew about 2 pF on its PMOS gate with 0.06 uA. Start-up took 24 to 25 us at
typical against the 20 us limit. The kick now pulls the PMOS gate to vss, and the core's
mirror units shrank (PMOS 4u/4u to 2u/2u, NMOS 4u/4u to 2u/4u). Settling is now 10.9 us.

## Bias start-up leg stuck on at ff, -40 C, 2.5 V, wcs rhigh

At that crossing the core current is lowest (0.05 uA) and the four-unit sense device could
sink only 0.2 uA against the 0.33 uA start-up pull-up. The kick node sat at 0.53 V and the
currents still moved at 60 us. The sense device went to 32 core units (16u/1u), which holds the
kick node at 16 mV.

## Error amplifier limit cycle at bleed-only load

With R IB at 100 mV and a 1:88 output copy, the loop limit-cycled at 150 kHz with 60 mV of
swing. The gate wound up to vin while the error built, then both output devices slammed. R IB
went down to 33 mV and a shared source resistor now caps the output current.

## Error amplifier DC gain too low

With L = 0.5 um output devices, the output resistance at tens of nA (Early voltage near 2 V)
left 8 mV of error at 10 mA. L went to 1 um.

## Error amplifier oscillation during the 30 mA step

During the step the amplifier swung 50 to 100 uA at 15 MHz. Holding a DC current on the gate
showed that the loop's phase margin goes negative once the amplifier delivers more than about
3 uA, because its large-signal transconductance then far exceeds the idle value that the
stability bound allows. The shared source resistor, smaller M6/M7 and a lower R stopped it,
at the cost of the undershoot row (about 1.1 V against 350 mV).

## Eco limit cycle after start-up

In eco mode the gate wound up to vin under a 35 to 40 uA pull-up after start-up. A 170 kohm
source resistor in eco mode caps the output current there.

## Operating point at full load with an ideal current sink

With an ideal 30 mA sink the operating point of the stability and DC benches found vout at
-1.9 V, and transients after a step collapsed to negative vout with the input devices' junctions
forward biased. The bench loads are now current sinks with 0.1 V of compliance, exact above
0.3 V, as a real load stops drawing at 0 V.

## Latched state with vout at 0 V

At slow_cold a 0 to 30 mA step at 2.0 V pulled vout to 0 V and the loop never recovered, and in
2 of 30 eco mismatch samples at slow_cold the DC sweep fell into the same state at 0.1 mA.
The devices with their source at vfb (M1, M3 and the shunt device) had their well at vfb. With
vfb at 0 V, M1 conducted in reverse from its drain (0.45 V) into vfb and carried almost all of
I4, so M6 and M7 saw almost no differential current and the gate stayed high. Their wells are
now at vrb, which holds M1 off in reverse. The step at slow_cold recovers, low_line there went
from 43.9 % to 0.21 %, and dc_error at slow_cold eco from -996 mV to -23 mV.

## Undershoot and line step limited by the reference input

The error amplifier's pull-down grows with I4, and I4 is fed from vrb, which can supply only
the reference buffer's tail and the 2 IB feed (about 5 IB). vrb sags 360 to 460 mV in the step
and the pull-down peaks near 6 uA, where about 40 uA is needed within 50 ns of a 30 mA/us
edge. Raising R IB back to 100 mV would triple the idle Gm beyond what the stability bound
allows. Not fixed. It needs a change of architecture (a class-AB source for the reference
input, or a transient-only pull-down path), and undershoot and line_step stay pending.

## Metal2 notches between via landings on the bias layout

The first tumra_bias layout failed M2.b twice. Via landings were 0.4 um squares on 0.3 um
tracks, so two landings 0.16 um apart on one track left a 0.16 um notch above and below the
track. The Metal2 landings (and the Metal3 ones on the columns) are now exactly as wide as the
line they sit on, and DRC is clean.

## Tie reach test expectations off by rounding

The first LU.b test compared the printed farthest distance with an exact string. The
measurement bisects to 5 nm against a 256-sided polygon inside the circle, so it printed
19.003 um for a point 19 um from the tie, and the diagonal case was 21.2 um, not the figure
first written in the test. The tests now compare the parsed figure within 0.01 um.

## Kit deck missed the planted tie fault

With the tie strips between the NMOS rows turned into bare Metal1, the kit's DRC deck flagged LU.b
at a 0.8 um track pitch but not at 0.6 um. Its LU.b flags an N+ area only when no part of it lies
within 20 um of a tie, and the shorter cell brought a part of every area within reach. Our own
measurement takes the farthest point of every area (23.1 um here) and still fails, so the fault is
judged by `make rules`.

## Metal2 area under the column vias on the tap strips

The first tumra_ea layout failed M2.d eight times. The vss and vrb columns reach their tap strips
through a Via1 and a Via2 on one spot, and the two Metal2 landings there (0.4 by 0.3 um each) gave
0.12 um2 against the 0.144 um2 minimum. The stack now has a 0.4 um Metal2 square.

## Capacitor plates shorted on Metal4

The first tumra_ea layout put the three cmim in a row with their Metal4 leads at the same two
heights, so the lead of the rightmost capacitor ran through the leads of the others on its way to
the columns, and LVS found shift_fb and conv joined to vss. Each capacitor now takes its own lane
2 um above the last.

## Port labels off the metal where a port has one track

nb_ea and pb_ea each drive the gates of one row only, so they had no column, and their labels sat
on empty Metal3 where a column would have been. LVS then found both nets unmatched. A port with one
track now gets a 1 um column stub from that track to carry its label.

## Folded rhigh lengths against LVS

The netlist gives xr1, xr2, xrref and xrreffull unbent. Folding them into 14 um segments, cut so
that the kit's model keeps the schematic's length, failed LVS (xr1 352 um against 340 um). The
model counts a bend as 2 weff/1.85 + ps (0.68 um at w = 0.5 um), while the extracted length counts
2 w + ps (1.18 um). The long resistors now lie on their side in three or four segments each, which
keeps the LVS length within 0.5 % and the simulated value exact. A b in the netlist for these
devices would let them fold further with both counts in step, as xrconv and xrconvfilter do.

## Extracted load on the amplifier's slewing nodes

The first tumra_ea floorplan put the vin well above the resistors and the input wells at the top,
with every Metal3 column on the 0.6 um pitch. Extracted, the wiring added 113 fF to up, 103 fF to
down and 100 fF to shift_fb, most of it coupling between neighbouring columns (40 fF from up to
down, 35 fF from shift_fb to each of its neighbours). The loadstep bench at typical, full mode,
100 pF gave 254 mV of undershoot against 227 mV on the schematic. The core row now sits between
the output mirror's well and the input wells, with the LCMFB resistors beside it, and up, down,
common, shift_fb and gate keep an empty column and track on either side. Their wiring fell to
47, 55, 59, 45 and 23 fF, and the undershoot to 229 mV.

## Tie reach over the tall core row

With every small NMOS in the core row, the spaced tracks above it grew to about 20 um, and our
LU.b measurement found the top of the row's active areas 23.95 um from the nearest ptap strip
while the kit's deck passed. The switches, sinks and replica pair now have their own row below
the core row, and the farthest N+ point is 17.05 um from a tie.
