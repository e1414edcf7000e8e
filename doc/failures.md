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

## Reference sag above 50 mV with a 30 pF reservoir

With 3.7 pF of NMOS gate and 26 pF of switched cmim, vrb sagged 47 to 74 mV in the 0 to 30 mA
step (full mode, 100 pF), worst at fast_cold and slow_hot. Only about a third of the sag
builds in the first 100 ns. The rest builds through the 1 us edge, while the amplifier draws
more from vrb than the buffer's 4 IB tail can source. The switched cmim went to 64 pF and a
tail leg of two more nb_ref units is switched in by mode_full (6 IB, 3 uA more at typical).
The sag is now 26 to 45 mV.

## Limit cycle on the light-load plateau once vrb has a reservoir

With any reservoir on vrb, the function bench at typical limit-cycles on its 3 mA (full) and
0.3 mA (eco) plateaus, with vout swinging 0.92 to 1.32 V in full mode and 0.90 to 1.25 V in
eco (error_mv 141.6 mV). The 30 pF first guess does the same (0.93 to 1.28 V and 0.91 to
1.25 V). The small-signal margin stays at 65 to 89 deg in the stability bench, so this is the
amplifier's large-signal limit cycle, which the sagging vrb of the first cut had damped. At
fast_cold the 69 pF reservoir also lets the loop limit-cycle through the whole 30 mA plateau
of the load step (vout 0.93 to 1.33 V), where the 30 pF guess settled within 3 us. Not fixed
in the reference buffer. It goes with the amplifier's large-signal damping.

## Metal2 notches between via landings on the bias layout

The first tumra_bias layout failed M2.b twice. Via landings were 0.4 um squares on 0.3 um
tracks, so two landings 0.16 um apart on one track left a 0.16 um notch above and below the
track. The Metal2 landings (and the Metal3 ones on the columns) are now exactly as wide as the
line they sit on, and DRC is clean.

## Kit deck missed the planted tie fault

With the tie strips between the NMOS rows turned into bare Metal1, the kit's DRC deck flagged LU.b
at a 0.8 um track pitch but not at 0.6 um. Its LU.b flags an N+ area only when no part of it lies
within 20 um of a tie, and the shorter cell brought a part of every area within reach. Our own
measurement takes the farthest point of every area (23.1 um here) and still fails, so the fault is
judged by `make rules`.

## Bias start-up leg firing on a falling line step

At slow_cold the 2.5 to 1.6 V edge of the line step (0.9 V/us) fired the start-up leg. The kick
pull-up had its 0.5u/50u gate on ncore, which coupled the falling vin into the core, and pcore
lagged vin by about 50 mV, so the core current dipped, ncore fell 90 mV and the kick node rose to
0.94 V. The kick then pulled pcore down, nb_ea surged about tenfold for 100 ns and vout dipped
111 mV (first-cut amplifier, 100 pF). The pull-up's gate moved to vss, an NMOS gate capacitor
holds the kick node through short dips, and a PMOS gate capacitor from pcore to vin holds the
core. With a 100u/10u capacitor the bias start-up took 27 us at slow_cold (limit 20 us), so it
is 30u/10u, which gives 17.4 us and keeps the kick node under 0.25 V through the edge.

## Metal2 area under the vss column's tie landing

The kick pull-up's gate is the only vss pin inside the n-well, so a Metal3 column takes it down
to the top substrate tie through a stacked Via1 and Via2. The first cut failed M2.d once at that
landing, because its Metal2 was only the 0.4 by 0.3 um pad of the two vias (0.12 um2 against
0.144 um2). The landing's Metal2 is now a 0.4 um square, and DRC is clean.

## Tie fault patch no longer applied

After the gate capacitors went in, two of the NMOS rows list different tracks, and the tie fault's
patch failed on its second hunk, so the fault run reported an error instead of a catch. Both bias
fault patches were regenerated against the new script with their opening lines unchanged, and
both faults are caught again.

## Error amplifier knee too sharp with triode-only LCMFB resistors

With the new output limiters, a 1:12 output copy and the first-cut LCMFB resistors, the
amplifier's step bench at typical gave the full cap (37 uA) already at 100 mV of error, far
sharper than the 125 mV knee wanted. The triode devices saturate at large Vds, so R grows with
the error and the down node snaps. Full-mode rhigh resistors of 19 kohm (up side) and 38 kohm
(down side) now dominate R, and the knee is near 130 mV at typical.

## Pull-down creeping for 40 ns after an error step

With M3's well at vrb, a falling vfb reverse-biased M3's source, so shift_fb had to settle a
further 40 mV on its IB sink alone after the cmim had carried the edge. The held pull-down
rose from 27 uA at 10 ns to 38 uA at 45 ns (read from a scratch deck), and the lag was 4.7 ns at typical. M3's well is
now at its own source (its drain is held low by its sink), and the lag is 2.1 ns at typical.
With the well back at vrb on the final output stage, the lag was 2.5 ns at typical and 6.9 ns
at slow_hot, and the undershoot at slow_cold rose from 243 to 281 mV, although the falling line
step at typical fell from 115 to 97 mV.

## Eco operating point stuck low at slow_cold

In the 30-sample DC load sweep at slow_cold, eco mode, one sample starts from an
operating point with vout near 0.36 V and vrb near 0.79 V, where every current in the amplifier
is a few nA (sample 5 with M3's well at vfb, sample 21 with it at vrb). The start-up and
function transients at slow_cold, eco, do regulate, so this is a DC solution of a very slow
state rather than a seen latch, but dc_error_high and dc_error_low could not be measured there.
Newton's method fails at that corner, and ngspice's transient fallback ran only its default
10 us, which left a half-started loop (vout 0.47 V, vrb 0.85 V at the start, and 0.04 to 0.09 V
at isolated sweep points of another sample). A transient continued from that state regulated at
1.205 V. The dcerror deck now gives the fallback 100 us (optran), and the same sample sweeps
between 1.199 and 1.205 V.

## Pull-up stronger than pull-down

M1's source at vfb sits above its well (vrb) when vfb rises, so the pull-up had a knee about
40 mV lower than the pull-down (read from a scratch deck). The up-side full-mode resistor is half the down side's, which
brings the knees within about 15 mV without an idle offset, since no current flows in the
resistors at balance.

## Output-current cap following vrb

The limiter reference senses vrb, so the pull-down cap fell from 41 to 35 uA as vrb sagged
during a held 300 mV error. The sense input now sees vrb through a 1 us rhigh and cmim filter,
and the cap holds 41 to 39 uA (both read from scratch decks).

## Output-current cap spread over the corners

Not fixed. The cap is vrb across rppd, and rppd alone moves -10 % (wcs) to +10 % (bcs) over the
corners. The step bench gives 36 to 46 uA (pull-down) against the 40 to 45 uA window, which is
narrower than the resistor's own corner spread. Compensating the spread with a second kit
resistor does not work, since rhigh moves the same way and has a TC of -2300 ppm/K.

## Falling line step above 100 mV

The falling edge gives 115 mV at typical and 119 mV at slow_hot. Read from a scratch
deck at typical, the amplifier holds 35 to 70 mV of error during the edge, at which M4 draws 2
to 3 uA more from vrb, and vrb sags 55 to 58 mV on its reservoir, so half the deviation is the
reference's sag. At slow_cold (186 mV at 10 pF, 284 mV at 100 pF) the bias block's start-up leg
fires as vin falls through about 2.05 V (its kick node rises to 0.9 V), nb_ea surges about
tenfold for 100 ns, and vout swings by 200 to 300 mV. The same misfire is seen with the first
cut's amplifier. Tried on scratch decks without success: a full-mode shunt sink from a resistor
instead of nb_ea (130 mV at typical), a cmim on M1's gate to match the one on M4's gate (no
change), and twice the LCMFB resistance at half the idle ratio (101 mV at typical, but a knee
near 100 mV, too sharp). The cause was the bias block, not the amplifier. Once its start-up
leg stayed quiet through the edge (see "Bias start-up leg firing on a falling line step"), the
same amplifier gave 62 mV at typical and 60 mV at slow_cold.

## Eco limit cycle at 0.3 mA after the limiters replaced the source resistor

With the limiters alone (about 2 uA each way in eco mode) and no source resistor, the eco loop
limit-cycled at 2.5 MHz with 260 mV peak to peak on the 0.3 mA plateau of the function bench at
typical (error_mv 120). The eco transfer had lost the softening of the old shared resistor and
was four times sharper at idle. The shared 156 kohm source resistor is back under the limiters,
shorted in full mode, and the plateau is flat again (error_mv 12.5).

## Limits weakened by the full-mode tail switch

With the limiters' sources on the shared tail node and the limit diode at vss, the switch's drop
came off the limiters' gate drive, and the full-mode caps fell by 4 to 5 % (39.5 and 40.6 uA at
typical). In eco mode the release overshoot rose to 379 mV. The limit diode now sits on the same
tail node, and two pb_ea units feed it in eco mode (release overshoot 144 mV at typical).

## Metal2 area under the column vias on the tap strips

The first tumra_ea layout failed M2.d eight times. The vss and vrb columns reach their tap strips
through a Via1 and a Via2 on one spot, and the two Metal2 landings there (0.4 by 0.3 um each) gave
0.12 um2 against the 0.144 um2 minimum. The stack now has a 0.4 um Metal2 square.

## Capacitor plates shorted on Metal4

The first tumra_ea layout put the three cmim in a row with their Metal4 leads at the same two
heights, so the connection of the rightmost capacitor ran through the connections of the others on its way to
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

The empty tracks and columns beside up, down and common still left them coupled to each other and
to full_up and full_down (34 fF among the five, 13 fF of it between the full_up and full_down
columns), and that coupling tipped the slow_cold limit cycle of a later entry. Those five nets now
have a vss shield, with an empty track on either side of it, wherever they run beside another
moving net, in the channels and between the Metal3 columns. xr1 and xr2 are turned so that both
their ends face the columns, which took about 85 um of Metal2 off each of up and down. In the
ea_step bench at typical, full mode (tools/net_caps.py on the extracted netlist):

| Net or pair | Before (fF) | After (fF) |
|---|---|---|
| up, total | 40.6 | 35.1 |
| down, total | 42.8 | 37.1 |
| common, total | 59.5 | 48.3 |
| up to down | 7.0 | 0.7 |
| up and down to common | 8.1 | 5.9 |
| full_up to full_down | 12.9 | 0.1 |
| among the five nets | 34.0 | 10.9 |

Most of what remains is inside the devices, between the drain and source strips of the triode
devices and the full-mode switches. A shield right beside each net, without the empty tracks,
cut the coupling as far but raised the totals to 69, 66 and 78 fF, and the pull-up lag in
ea_step at typical from 2.50 to 3.01 ns. With the empty tracks the lags are 1.95 / 2.37 ns
(2.05 / 2.50 ns before). The cell grew from 243.33 to 255.93 um in height.

## Tie reach over the tall core row

With every small NMOS in the core row, the spaced tracks above it grew to about 20 um, and our
LU.b measurement found the top of the row's active areas 23.95 um from the nearest ptap strip
while the kit's deck passed. The switches, sinks and replica pair now have their own row below
the core row, and the farthest N+ point is 17.05 um from a tie.

## Amplifier lag at slow_hot against node capacitance

Not fixed. The extracted amplifier's lag at slow_hot was 5.06 ns (down) and 4.28 ns (up) against
3 ns in ea_alone. Edits of the extracted netlist on scratch decks at slow_hot showed where it goes.
Without the wiring capacitance of up and down the lags were 3.07 and 3.32 ns, without that of
shift_fb the pull-down was 4.41 ns, and without that of mirror the pull-up was 3.60 ns. The core
row's single-finger units also doubled the drain area of M6 and M7 on up and down, and each
1 Mohm eco bound puts about 16 fF of its own on its end.

We tried these changes together:

- an eco-mode switch (2u/0.5u, gate at mode_eco) between each 1 Mohm bound and up or down, with
  the full-mode resistors 2 and 4 % shorter to hold R;
- xcshift from 20 to 36 um square;
- M9 and M10 at 22u/0.5u instead of 30u/0.7u, about half the gate area at the same W/L;
- M6 and M7 in three two-finger units each (-ABB-AAB-), so that every drain strip is shared;
- in the layout, the switches and full-mode resistors at the left of their rows, M3's sink
  beside the input wells and an empty column either side of mirror.

Metal2 on up fell from 185 to 107 um and on down from 168 to 88 um, and the shift_fb column from
130 to 59 um. DRC was clean and LVS matched. The figures below are for the extracted amplifier (ea_alone,
full mode), with the figure before the change in brackets from the same bench.

| Corner | Lag down / up (ns) | Cap down / up (uA) | Pull-down / pull-up at 100 mV (% of cap) |
|---|---|---|---|
| typical | 1.66 / 1.77 (2.84 / 2.70) | 41.8 / 42.1 (41.7 / 43.1) | 47.2 / 59.2 (47.1 / 58.1) |
| slow_cold | 1.35 / 1.55 (2.26 / 2.39) | 36.8 / 37.3 (36.8 / 38.6) | 78.7 / 94.7 (76.5 / 93.8) |
| slow_hot | 2.91 / 2.78 (5.06 / 4.28) | 37.7 / 38.0 (37.6 / 39.0) | 21.6 / 34.6 (21.4 / 33.7) |
| fast_hot | did not run (3.14 / 2.97) | | |

With the same cell in the regulator, ea_step at slow_hot gave 2.90 and 2.78 ns, and loadstep at
slow_hot gave 277 mV of undershoot (eco 890 mV), a rise of 201 mV at most and 0.16 mV of ripple.
The function bench at slow_cold gave 14.4 mV, stability at fast_cold 57.4 deg at worst (both with
the 0.5 pF vout-to-gate capacitor of the next entry, since removed), and
quiescent at typical 56.9 uA (full) and 6.88 uA (eco). The other benches and corners were not run.

The change was not kept, for three reasons:

- At fast_hot, ea_alone stops at the first error edge (60 us) with a timestep too small. The
  switches cause it. With them removed from the extracted netlist on a scratch deck,
  fast_hot ran at 2.33 / 2.18 ns. With the switches in place, M9 and M10 at L = 0.55 or
  0.6 um stopped slow_hot in the same way at 11.6 us.
- The pull-up cap fell by about 1 uA at the slow corners, where it is already below 40 uA. At
  slow_hot, 0.8 uA of that comes from the shorter mirror, because M9 sits at its VSG and M10 at
  0.6 V. The rest was not traced, and the shorter full-mode resistors are not the cause.
- The pull-up knee at slow_cold, already past 90 %, grew from 93.8 to 94.7 %. The pull-down's
  grew from 76.5 to 78.7 %, because the larger xcshift brings more of the error onto M4's gate
  within the settling window.

The layout changes, the two-finger core units and the larger xcshift were then kept, without the
switches and the shorter mirror (next entry). Taking the 1 Mohm bounds off up and down in full
mode, and a pull-up mirror that holds the cap at L = 0.5 um, are left for a next attempt.

## Extracted amplifier limit-cycling at light load

With tumra_ea's extracted netlist in the regulator, the function bench at slow_cold (full mode,
100 pF) did not finish. A copy that streamed its waveform showed why. From the start of the 0 to
3 mA ramp, vout limit-cycled at 16 MHz between 0.88 and 1.27 V, with both limiters at their caps
and the gate slewing 0.69 to 0.81 V. The schematic amplifier settled in the same deck, and the
small-signal margin with the extracted amplifier was still 58 deg there, so this is the
large-signal limit cycle of a capped amplifier driving the gate, as in R1.

Scratch decks with the schematic amplifier and the extracted capacitors added back by group
showed that the coupling capacitors caused it, and not the ground ones or the extracted device
geometry. No single group of nodes did it alone, and half of the coupling left the loop settled.

A 0.5 pF cmim from vout to the gate in tumra_pass damped it even with twice the coupling, but a
review found that the capacitor also held the small-signal margin. Without it the extracted
amplifier gave 43.3 deg at fast_cold, full mode, 100 pF, and the specification's loop has no
compensation capacitor. The capacitor was taken out again. The fix is inside tumra_ea:

- The layout shortens the slewing nets. M6 and M7 are three two-finger units each, so every
  drain strip on up and down is shared, mirror keeps an empty column on either side, M3's sink
  sits below the input wells, and the full-mode resistors sit at the near end of their rows.
- xcshift grows from 0.6 to 1.9 pF, so that shift_fb follows a falling vfb against the drawn
  wiring.
- The full-mode LCMFB resistors drop from 19 / 38 to 17 / 34 kohm and the shunt takes a 17th
  diode (about 27 uA), which lowers the idle Gm and raises Go.

| Extracted amplifier, signoff sim | Before | After |
|---|---|---|
| function, slow_cold, error | did not finish | 13.4 mV |
| phase margin, fast_cold, full, 100 pF | 44.2 deg (layout change alone) | 46.3 deg |
| undershoot, slow_hot, full, 100 pF | | 293.6 mV |
| dc_error_low, slow_hot (3 sigma, 30 samples) | -41.4 mV with 15 / 30 kohm | -34.7 mV |

With 15 / 30 kohm the margin was 47.7 deg, but dc_error_low missed at slow_hot, so the
resistors stop at 17 / 34 kohm. The margin without xcshift is 45.9 deg, so the capacitor is not
what holds it. The lag at slow_hot fell from 5.06 / 4.28 ns to 3.58 / 4.01 ns (ea_alone,
extracted).

## Buffer loop bench settling on a wrong operating point

In the CI run of dd8ec20, refbuf_loop at typical, eco, with the drawn amplifier found an
operating point with vout at 0.861 V, so the bench gave no margin and the configuration failed.
Newton's method had converged to that point, so ngspice's default transient fallback never ran.
The bench now takes its operating points with the same optran setting as dcerror (a 100 us
transient), and the eco runs give 109.1, 109.9, 109.5, 105.1 and 108.1 deg at typical,
slow_cold, slow_hot, fast_cold and fast_hot (signoff sim, one bench at one corner). The
whole CI has not been rerun since.

## Model undershoot of 1177 mV against 203 mV

The first run of the model at typical collapsed the output in the load step (1177 mV of
undershoot, where the load-step bench gives 203 mV) and rang with vout above 1.6 V. Two of its
parameters were wrong.

- Cgd of the pass device was read from the drain current's response to the gate. PSP's charges
  are not reciprocal, and that transcapacitance turns negative at gate levels near 1 V, which
  made the two-node matrix nonsense. Cgd now comes from the gate current's response to vout,
  which stays between 0.60 and 1.71 pF.
- The amplifier's lag was taken from the small-signal transconductance, which falls 3 dB near
  14 MHz at idle (11 ns). The LCMFB speeds the amplifier up as its current grows, so the lag
  that matters is the large-signal one. It now comes from error steps on the extracted
  amplifier (0 to 150 mV for the pull-down, 150 to -150 mV for the pull-up), 2.4 ns and 3.6 ns
  at typical.

The vfb pin also read -1.6 pF at 1 MHz, a lagging conductance of the input devices and the
shunt rather than a capacitance. The DC table carries that current, so the pin capacitances are
read at 300 MHz (0.24 pF). With these changes the model gives 222.7 mV at typical, 9.5 % above
the transistors.

## Model lag step at slow_cold, eco

At slow_cold the eco amplifier's step response changed by less than the 1 uA that the lag
extraction took as the least response, so the model bench stopped there. The floor is now
10 nA.

## Drawn outline reported without the thick oxide

The area test of the layout scripts found that both scripts printed the outline before drawing
the thick-oxide ring, 0.5 um on each side, so they reported 76.00 x 74.25 um for tumra_bias
where the GDS is 77.00 x 75.25 um (signoff's area, 5794 um2, was always the GDS's). Both now
print the outline after the last shape.

## Planted fault that moves the model

Three candidates were tried before the bleed fault (signoff sim, one bench at one corner, at f8cd7eb):

- The pass device at half its fingers: lowline at slow_cold had not finished after 11 minutes of
  wall time (lowline takes about 1 minute), so its rerun at every corner would have stretched CI.
- The pass device at 300 fingers: low_line stayed within its limit (0.0095 % at slow_cold,
  0.55 % at slow_hot). Other corners and rows were not run.
- The reservoir switch's gate on nb_ref: reservoir_switch caught it (2.31 kohm at typical), but
  the model's undershoot moved by only 0.7 mV, because the model treats the reservoir as a
  capacitor and the switch resistance does not reach it.

The bleed with half its squares moves the model's eco undershoot at typical from 732.8 to 650.0
mV and is caught by quiescent_eco (10.16 uA against 8 uA at typical), whose bench runs once.

## Layout builds racing in the kit's PCell loader

The CI of 846769c ended with tumra_bias.toml at SIGNOFF FAIL, and the CI of 8df924b exited 2
with no visible cause. On this machine tumra_bias.toml had passed in every whole CI run, until
the CI of 7f4eac9 failed the same way. tumra_bias's
faults check gave an error for mirror_wrong_net: the fault's `make layout` stopped with a
FileNotFoundError for `bondpad_code.py` in the kit's PCell library.

The kit's library preprocesses each PCell module into a file of a fixed name in the temp folder,
loads it and deletes it. signoff builds the faults' copies in parallel, with TMPDIR=/tmp, so
two layout scripts can load the library at once, and one deletes the file that the other is
about to load. The traceback names the kit's own file because the library prints the temp path
replaced by the module's path. Four layout scripts started together five times failed twice.

layout/draw.py now gives each run a temp folder of its own before it loads the library, and
removes it at exit. With that, eight rounds of four scripts started together all passed.

## Large-signal limit cycle after a load step at slow_cold

Fixed by an output-current cap that falls with temperature (section "Limit cycle at slow_cold
against a flat output-current cap", below). At slow_cold, full mode, a step from bleed-only load to 1 to 14 mA leaves vout
swinging about 300 mV peak to peak at 13 to 23.5 MHz for the whole plateau, with its mean about
110 mV low (CI run of 69d7e4b). The other corners settle. The small-signal margin at the same load is above 60 deg, so this is a stable
limit cycle beside a stable operating point, reached only from the hard excitation of the
step's undershoot.

The amplifier acts as a relay. Its pull-up at slow_cold goes from 4 uA to its cap between 50
and 100 mV of error, because M1's current grows exponentially with the error and M5's current
exponentially with the up node, and its lag of about 2 ns adds phase at those frequencies. The
gate swings only 65 to 95 mV in each cycle, because gmp at 3 to 10 mA is 30 to 70 mS. The mean
sits low because M4 draws more on average from vrb than the buffer can return, so vrb sags with
it. Holding vrb with a stiff source on a scratch deck removed the offset but not the cycle.

Scratch decks on the extracted amplifier showed which knobs move it. Softening the knee alone
did not stop it at 3 mA with a 30 mA/us edge: source resistors on M1 and M4, on M5 alone, or on
both output devices, rppd in place of rhigh in the LCMFB resistors, and a smaller LCMFB
resistance all left it cycling. Holding vrb, a larger xcshift and 5 pF more at the gate did not
stop it either. Only damping between vout and the gate did: 0.5 pF from vout to the gate (which
the specification's loop may not have), or a larger pass device, whose own Cgd adds to the
gmp Cgd term of the stability bound.

| Attempt | Plateau at slow_cold | Cost | Run |
|---|---|---|---|
| Shared 2 kohm rppd source resistor on the output devices in full mode (softer knee) | 3 mA at 30 mA/us, 100 pF: 300.1 mV peak to peak, mean 95.8 mV low | none found, the cycle stays | signoff sim on a work tree on 7b3917a, tumra_ea redrawn |
| Pass device 5.4 mm instead of 3.6 mm | 3 mA at 30 mA/us, 100 pF: settled (0.005 mV) | undershoot at slow_hot 346.8 mV (100 pF, locked limit 350 mV) and 441.4 mV (10 pF) | signoff sim on a work tree on 7b3917a |
| Pass device 5.4 mm, cap reference of rhigh instead of rppd | all eleven cases of the bench settled | undershoot at slow_hot 328.3 and 413.1 mV, but the fast_hot cap rose to 74.5 / 75.0 uA, and the met row ea_knee_soft_down read 46.9 % against at least 50 % | signoff sim on work trees on 05c1687 and 7b3917a |
| Pass device 5.04 mm, full-mode LCMFB resistors of rppd | every case of the bench settles at every corner | dc_error_low -41.6 mV at slow_cold (locked limit -40 mV), the stability bench's eco operating point at typical off regulation (vout 0.847 V), undershoot at slow_hot 328.6 mV (100 pF) and 426.4 mV (10 pF), eco release ripple 42.0 mV at slow_hot | CI run of 2a22c69 |

The review of the third attempt (the design review, cases 36 to 42) found that it breaks a met
row at fast_hot and depends on the passives' corner, so it was withdrawn. The fourth kept the
cap on rppd and put the full-mode LCMFB resistors on rppd, which does not rise 1.45 times at
slow_cold as rhigh does, so a 1.4 times device was enough where 1.3 times was not. It also
lifted the phase margin at fast_cold, full mode, 100 pF from 46.3 to 54.0 deg. But the lower R
at cold lowered the amplifier's gain there, so dc_error_low missed at slow_cold, and its whole
CI run failed. Its review (cases 43 to 49) adds that a 3 mA step at 30 mA/us still cycles at
ss, -40 C with bcs passives, and that the undershoot at slow_hot would keep only 21 mV against
a 3 sigma spread of the cap. Every attempt that stops the cycle does it with more gate
capacitance, which costs the 10 pF undershoot and the eco recovery. So the design stays as it
was, and the plateau rows stay open. A cure needs damping between vout and the gate that is
not a compensation capacitor and costs neither gate slew at slow_hot, nor quiescent current,
nor gain at cold.

The fix for the 10 pF undershoot (next entry) shortened the pass device to 0.4 um, which cuts
its Cgd by about a ninth and goes against the one cure found here. The cycle deepened slightly:
341.8, 324.8 and 302.8 mV at 6, 10 and 14 mA into 100 pF against 340.8, 318.5 and 290.7 mV,
and 352.1 mV against 347.3 mV at 3 mA and 30 mA/us (CI runs of 69d7e4b and 7cbe78d). A later
cure therefore has somewhat further to go.

## Undershoot into 10 pF at slow_hot

The 0 to 30 mA step into 10 pF gave 379 mV at slow_hot against 350 mV (undershoot_10p), and
426.4 mV with the 5.04 mm pass device of the fourth attempt against the limit cycle. With
10 pF the load's first 10 pC take the output down 350 mV within about 15 ns of the start of the
edge. At bleed-only load the gate sits near vin less the pass device's threshold, and the
amplifier must first carry it about 0.2 V, with a lag of 3.3 ns (pull-down, slow_hot) and its
cap of about 40 uA into the gate's capacitance.

| Attempt | undershoot_10p, slow_hot | Cost | Run |
|---|---|---|---|
| xcshift 1.9 to 3.9 pF, a faster pull-down lag | 373.4 mV | tumra_ea 1740 um2 larger | signoff sim on a work tree on 77c9f55, tumra_ea redrawn |
| Shunt from 17 to 22 diodes, so that the gate idles nearer conduction | 350.4 mV | quiescent_full 66.4 uA against 60 uA | the same |
| Pass device at L = 0.4 um (the kit's minimum) instead of 0.45 um, W unchanged | 336.6 mV | quiescent_full up 0.18 uA | the same |
| As the third, with bleed legs of 62 um instead of 58 um | 337.2 mV | none found: quiescent_full 58.60 uA, bleed 13.6 times the leakage at fast_hot | the same |

The fourth is the fix. The shorter device has a ninth less gate area and more current for the
same gate drive. At no load it left vout 0.3 mV higher, so the
shunt drew 0.2 uA more, and the longer bleed legs take that back. Scratch decks on the
extracted amplifier (not figures) showed why the amplifier could not do it alone: three more
limiter units gave 354.6 mV but would lift the typical cap above 45 uA, and doubling M8 gave
335.9 mV but doubles its idle current and the idle Gm.

## Limiter reference loop at the hot corners and in eco mode

The limiter reference is a two-stage loop with a Miller capacitor (xcconv). Its input pair's
tail follows IB, which grows about 2.5 times from typical to fast_hot, while its source device
carries about 2 uA at every corner, so the capacitor's right-half-plane zero fell near the
crossover. The loop bench gave 41.3 deg at slow_hot and 22.2 deg at fast_hot. In eco mode
xswconv leaves the rppd open, the source device carries only leakage, and the loop had no
margin at all. It settled with conv_gate at vin, which leaves the copy device off, as eco mode
needs.

Fix: a nulling resistor (xrnull, rppd, about 100 kohm, above 1/gm of the source device at
every corner) in series with xcconv, and a small PMOS (xswconvpark) that holds conv_gate at vin
in eco mode, so that the reference is parked there and has no loop. With the pass device still
at 0.45 um, limit_loop gave 65.7 deg (fast_hot) to 86.6 deg (slow_cold) in full mode, and
conv_gate sat 0.10 to 0.47 mV below vin in eco mode (signoff sim of limit_loop at each corner on
a work tree on 77c9f55). The eco half of limit_ref_phase_margin became limit_ref_parked, which
holds conv_gate within 50 mV of vin.

The first try of this fix was withdrawn, because with it the stability bench's eco operating
points at typical settled off regulation. The next entry gives the cause, which was the bench.

## Stability bench off regulation in eco mode

With the nulling resistor and the park drawn, the stability bench at typical, eco, found
operating points with vout at 0.71 to 0.91 V at two of its 13 loads. Newton's method and
ngspice's gmin and source stepping failed there, and its default fallback, a 10 us transient
from zero, left a half-started regulator with the switched plate charged to vrb. Node sets on
vout, vfb and vrb alone did not help, and node sets on more nodes only moved the failure to
other loads and corners. The bench now sets conv_gate at vin and the switched plate at vss, as
in the settled state, and takes any fallback from a 500 us transient, as dcerror and
refbuf_loop do with 100 us. The operating points then follow the load smoothly at typical and
slow_cold (scratch decks, not figures), and every eco run of the bench regulates.

## Buffer loop bench without an operating point in eco mode

With the nulling resistor and the park, refbuf_loop at typical, eco, found no operating point at
3 mA. Newton's method, gmin and source stepping failed, and its 100 us transient fallback
stopped with a timestep too small, so refbuf_phase_margin had no value and the configuration
failed (`make check` on the work tree, and the independent review). The cell with only one of
the two changes converged. The bench now takes the stability bench's node sets, shared in
`benches/regulating.inc`, and gives 105.0 to 109.9 deg in eco mode (CI run of 69d7e4b). At
slow_cold, eco, it still reaches its operating point through the 100 us fallback.

## Planted bleed fault no longer applied

The bleed's legs went from 58 to 62 um, and the planted fault's patch still named the 58 um
lines, so it no longer applied to a copy. The patch now halves the 62 um legs, and the
quiescent_eco row catches it (CI run of 69d7e4b).

## Parked-gate figure taken for a unit error

limit_ref_parked first read 0.10 to 0.47 mV against its 50 mV limit, and the sign-off took a
figure a hundred times under its limit for one printed in the wrong unit, so the row failed
without a value. The figure is right (conv_gate within half a millivolt of vin), so the limit
loop bench names park_mv as printed.

## Plateau grid always marked dirty

`make plateau-grid` opened its tracked output file before it ran `git describe --dirty`, so
its first line named every run as a dirty tree (7cbe78d-dirty and 69d7e4b-dirty, though the
second ran on a clean work tree). The target now reads the commit before it writes.

## Amplifier benches with a held gate and a controlled vfb

The amplifier's block benches held the gate with a voltage source and drove vfb from vrb with
a controlled source, so their lags and caps came from a load that the amplifier never sees.
The gate now drives the pass device through a zero-volt source that reads the current, its
idle level comes through 150 kohm (about 1 us), and vfb comes from its own source through
20 ohm. The events hold 30 ns, so that the gate moves at most about 0.35 V, and the error is
read from the nodes. The figures moved by at most 0.3 ns and 3 uA, and the same rows stay open.

## Limit cycle at slow_cold against a flat output-current cap

The large-signal limit cycle at slow_cold (above) came from the amplifier, not from its
wiring alone. On 3241d9c, a 30 mA/us step from bleed-only load to 3 mA into 100 pF in full
mode cycled on the schematic amplifier (324.4 mV peak to peak, mean 94.5 mV low) and on the
extracted one (352.1 mV, mean 116.2 mV low). Both figures are from `signoff sim
signoff/tumra.toml plateau --corner slow_cold --at level=3m --at cload=100p --at fast=1 --at
eco=0`, with and without `--schematic`, on a work tree at 3241d9c.

The cause is the knee. Each output device's current grows exponentially with the error, with
a slope set by n UT, so the amplifier reaches its cap within fewer millivolts of error when
cold. A cap that is flat over temperature then makes a sharper relay at -40 C than at 125 C,
and the loop cannot damp it at slow_cold. The cap has to fall with temperature, and the hot
end is held up by the 10 pF undershoot at slow_hot.

### Sweep

`make cap-sweep` scales the width of the copy device that feeds the limit diode on the
extracted amplifier of b87fff5 (flat cap), and runs the deciding plateaus (3 mA at 30 mA/us and
6 mA with 1 us edges, into 47 and 100 pF) at the cold corners and the 10 and 100 pF load steps at
the hot ones (runs/cap_sweep.txt). Its first line was corrected by hand after the run to name
b87fff5, the commit whose design it ran. As written by the target it named another
description.

| Corner | Largest cap that settles, down / up (uA) | Smallest cap that cycles, down / up (uA) | Worst ripple there (mV) |
|---|---|---|---|
| slow_cold | 24.4 / 25.1 (0.59) | 26.9 / 27.5 (0.66) | 264.8 |
| ss, -40 C, bcs passives | 23.0 / 23.9 (0.45) | 26.0 / 26.9 (0.52) | 238.1 |
| ss, -40 C, 1.5 V | none down to 19.5 / 19.8 (0.45) | 19.5 / 19.8 (0.45) | 376.4 |

| Scale | slow_hot cap down (uA) | slow_hot undershoot, 10 / 100 pF (mV) | fast_hot cap down / up (uA) | fast_hot undershoot, 10 / 100 pF (mV) |
|---|---|---|---|---|
| 0.9 | 36.0 | 348.6 / 277.3 | 45.6 / 45.5 | 233.8 / 210.1 |
| 1.0 | 39.5 | 337.4 / 266.5 | 50.0 / 49.6 | 227.2 / 205.0 |
| 1.1 | 42.8 | 326.8 / 259.9 | 54.4 / 53.7 | 224.0 / 201.7 |
| 1.2 | 46.1 | 318.6 / 254.4 | 58.7 / 57.5 | 221.3 / 198.8 |

The 1.5 V crossing lies below the specification's 1.6 V supply. There the pull-down reaches
105 to 106 % of its cap at 100 mV of error at every scale, so the knee stays sharp however low
the cap is set, and no cap alone settles it.

### Law

The cap reference forces a weak-inversion PMOS pair's offset, less a tap, across rppd:

    I_cap = 4 (n UT ln 24 - V_tap) / R_cref,   V_tap = vrb R_tap / (R_conv + R_tap)

The pair's two sides run at a density ratio of 24 (2 and 8 units on a 6:1 mirror). The tap is
the flat reference's string, 72 kohm of rppd under 1.13 Mohm of rhigh, so V_tap grows with rppd
over rhigh. That ratio rises at the low resistor corners and with temperature, which cancels
R_cref's corner spread and makes the cap fall faster than absolute temperature. R_cref (139 kohm)
sets the scale, the hot end at about 39 uA. From slow_hot to slow_cold the cap falls 1.84 times
on the extracted amplifier (38.75 to 21.0 uA, pull-down, signoff sim of ea_step at each corner
on 7bc944e), which leaves slow_cold 14 % below its edge and the bcs crossing (19.8 / 21.2 uA)
14 % below the largest cap seen to settle there.

### Spread

The cap's 3 sigma over mean (30 samples, ea_step) must stay within about 10 % at slow_hot and
slow_cold, since the law leaves about 11 to 14 % between the nominal cap and either end. The
first law's limit diode of 16 units left the pull-down's spread at 12.5 % at slow_cold, and 36
units bring both to about 10 %. By hand calculation the reference's 6:1 NMOS mirror was then the
larger share (design review, case 67), which the third attempt below did not bear out.

| Limit diode | 3 sigma / mean at slow_cold, down / up | Run |
|---|---|---|
| 16 units of 2u/1u, four in series four times | 12.5 / 10.0 % | signoff sim of ea_step at slow_cold, schematic, on 7b29f99 |
| 36 units of 2u/1u, six in series six times | 9.5 / 10.2 % | the same on 5d94ffd |
| the same, extracted | 10.5 / 10.3 % | CI run of dc2e3a5 |
| the same, schematic | 9.5 / 10.2 % | signoff sim of ea_step at slow_cold, schematic, on d7a28ad |
| the same, with the reference's 6:1 mirror at four times its area (each unit two 24u/6u in series) | 9.6 / 10.3 % | the same on a scratch copy of d7a28ad, not committed |

The third row shows that the mirror is not the larger share after all, so that change was not
kept. The spread does not come from the wiring either (schematic and extracted agree within a
point), and it is a matter of temperature: at slow_hot it is 5.6 / 5.8 % (CI run of dc2e3a5).
The law divides every offset of the pair, the mirror and the diode against the limiters by the
voltage left across R_cref, about 100 mV at slow_hot but about 50 mV at slow_cold, where the tap
takes most of the pair's offset. The spread rows stay open at slow_cold.

### Core wiring

tumra_ea's core was redrawn with vss shields beside up, down, common, full_up and full_down in
its channels and columns, so up and down no longer run side by side. The extracted capacitance
(`python3 tools/net_caps.py` on the pex netlist of each commit, from `signoff run
signoff/tumra_ea.toml --only pex`):

| Net | 3241d9c total / coupling (fF) | 5d94ffd total / coupling (fF) |
|---|---|---|
| up | 40.56 / 25.70 | 35.34 / 14.00 |
| down | 42.81 / 26.68 | 37.33 / 14.80 |
| common | 59.51 / 30.10 | 48.61 / 16.90 |
| full_up | 26.57 / 23.30 | 18.63 / 4.70 |
| full_down | 24.72 / 19.58 | 19.51 / 4.84 |
| up to down | 6.98 | 0.70 |
| sum among the five | 33.99 | 10.94 |

`make plateau-doubled` runs the slow_cold plateaus with every capacitor on up, down and common
doubled in a copy of the extracted netlist (95 capacitors). On 5d94ffd ten of its eleven cases
settle, and the step to 3 mA at 30 mA/us into 100 pF cycles at 266.1 mV peak to peak, its mean
74.0 mV low (runs/plateau_doubled.txt). The undoubled cell settles there, so that case has less
than twice today's core wiring in hand.

### Result

In the CI run of dc2e3a5 every plateau row is met at every corner: plateau_ripple and
plateau_ripple_fast read at most 0.003 mV at slow_cold, and the means lie within -12.1 and
+6.8 mV. `make plateau-grid` at 5d94ffd settles every full-mode case at every corner. The cap
rows read:

| Row | Corner | Figure | Limit |
|---|---|---|---|
| ea_cap_need, mean less 3 sigma | slow_hot | 36.7 uA | at least 36 |
| ea_cap_edge_down / up, mean plus 3 sigma | slow_cold | 23.3 / 24.8 uA | at most 24.4 / 25.1 |
| ea_cap_bound_down / up | fast_hot | 39.8 / 40.6 uA | at most 58 |
| ea_cap_spread_down / up, sigma over mean | slow_cold | 0.0350 / 0.0344 | at most 0.0333 (missed) |
| ea_cap_spread_down / up, sigma over mean | slow_hot | 0.0185 / 0.0194 | at most 0.0333 |

The lower cap costs undershoot where it was high before: 223 mV at typical and 212 mV at
fast_cold into 100 pF (189 and 137 mV in the CI run of 69d7e4b), and 342 mV into 10 pF at
slow_hot (337 mV). ea_knee_sharp_up at slow_cold fell from 97.5 to 92.7 %, still above its
90 %, and the lag at slow_hot from 3.33 / 3.89 to 3.14 / 3.73 ns with the redrawn core. At
ss, -40 C, 1.5 V, below the specified supply, the plateaus still cycle at every cap
(runs/cap_sweep.txt and runs/plateau_crossings.txt), since the pull-down's knee stays past
100 % there.

## Cap reference slow to restart after a change to full mode

In eco mode the cap reference is parked: cref_gate at vin, so that its copy carries nothing, and
the gain device held off by cref_out at vss. After a change to full mode the pair had to slew
cref_out and its 1 pF up to the gain device's threshold from a fraction of its IB/8 tail. The
copy reached 90 % of its current 25.3 us after the change at slow_cold and 10.8 us at typical,
against 0.7 us for the flat reference of 3241d9c, and until then the limit diode had no current,
so neither output device could drive the gate. A 3 to 30 mA step 10 us after the change at
slow_cold took vout below 0 V (the review's scratch decks on tumra_core, schematic, design
review case 65).

Fix: in eco mode cref_out is held on a replica of the gain device (1u/8u, an eighth of its W/L),
a switch opens the gain branch, so that the replica's level cannot draw current through the
parked gate, and another holds ptat at vss. ptat's hold ties the string and the tap to vss, and
the pair's larger side then carries most of its IB/8 tail into the replica. The first cut
(34ded98) fed the replica from its own IB/8 source, left ptat and the string floating in eco
mode, and had a 1u/12u replica. Its review found that the pair's share into the park then
depended on where ptat was left, and that 12 um lies beyond the model's length range (design
review, cases 72 and 75). Its CI run then found no operating point in 4 of the 300 dc_error
runs at slow_cold in eco mode and in limit_loop's eco run there, and the stability bench took
about 890 s for each eco run at slow_cold. A scratch copy of the failing dc_error deck with ptat
held at vss converged at every load (not committed). The park sits 40 to 125 mV below the gain
device's full-mode level over the corners, so the copy still starts from zero. On the same deck
with the cells of the fix (start in full mode at 3 mA, eco from 101 to 201 us, a 3 to 30 mA step
at 210 us, 100 pF, schematic, not committed):

| Corner | Park below full-mode level (mV) | Copy at 90 % after the change (us) | Copy's peak against its level 7 us later | vout's minimum after the step (V) |
|---|---|---|---|---|
| typical | 84 | 0.59 | 2.77 times | 1.108 |
| slow_cold | 82 | 1.31 | 2.19 times | 1.113 |
| slow_hot | 124 | 0.69 | 1.84 times | 1.077 |
| fast_cold | 40 | 0.31 | 6.33 times | 1.135 |
| fast_hot | 72 | 0.07 | 3.60 times | 1.106 |

Two things remain for the mode-change work. For the first 0.1 to 1.3 us after the change the
copy is still near zero, so a load step then is not held. And the copy overshoots for about 3 to
5 us. The tap starts at vss and waits about 1.3 us (typical) for the flat loop to restart, and
in that time the cap loop settles where it would with no tap, 2.9 times its level at typical by
hand calculation. It then comes down slowly, since the pair can pull current out of cref_out
only through its 6:1 mirror (design review, case 76). At slow_cold the peak cap is then about
45 uA, well above the edge. After a start-up in eco mode the park needs about 60 us (typical)
to charge from the pair's share, and a change to full mode within that time restarts as slowly
as before (design review, cases 74 and 77). The quiescent bench at
typical on the schematic reads 6.809 uA in eco mode.

## Stability bench without an operating point at 1.5 V, eco mode

At ss, -40 C, 1.5 V the stability bench found no operating point at 2 of its 23 loads in eco
mode into 10 pF (make crossings on 5d94ffd). Newton's method, gmin and source stepping failed,
and the transient fallback stopped with a timestep too small, so phase_margin has no figure
there. The same crossing converged at f8cd7eb. The cause has not been traced. The CI corners
converge (CI run of dc2e3a5), and the crossing is listed in signoff/pending.

## Crossing record without the loop benches' environment

`make crossings` depended only on the layouts, while cap_loop, limit_loop and replica_loop run
their measurement from build/venv. In a fresh clone the two cap_loop crossings added this
session would have exited with no figure. The venv was built by hand in the clone before they
ran (runs/crossings.txt at 5d94ffd has their figures), and the target now depends on the venv
(50380e4).

## Eco park devices beyond the tap strips

The first layout of the eco park put its switch and replica at the end of the cap reference's
NMOS row and the replica in the flat reference's pair row, and the script stopped with rows
reaching x = 123.8 and 119.6 um against the strips' 109 um. The park's NMOS devices now have a
row of their own between the reference resistors and the capacitors (cap_park in
layout/tumra_ea.py). DRC, LVS and the rule script pass on it, and the cell stays 116 um wide.
