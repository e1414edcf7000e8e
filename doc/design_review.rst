Design review
=============

The plan was reviewed before design work began, by reviewers who had no part in it and who
were given only the requirements and the plan. They worked concrete cases through it by hand
calculation, nothing was simulated. A second review of the plan later added cases 10 to 13,
also by reading and hand calculation. The table keeps each failing case, its severity, what
was done about it and the bench or run that covers it. Rows, corners and limits are the
specification's as locked in ``signoff/tumra.limits.toml``; project rows are in
``signoff/tumra.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The reference buffer would carry the error amplifier's idle reference-input current
       (2 IB). A 5T OTA can give DC current only by unbalancing its pair, which costs
       nUT ln 5 to ln 7, so vout would sit 59 to 71 mV low at typical and more when hot.
     - fatal
     - A PMOS source in the error amplifier, fed from pb_ea, delivers the idle 2 IB into its
       reference input, so the reference buffer idles with no DC output current.
     - function_typical, function, dc_error_low. The function bench prints the buffer's idle
       output current (refbuf_idle_na, and as a share of the design tail).
   * - 2
     - The reference buffer can source only its tail beyond idle, so I4 stops at about twice
       its idle value and vrb follows vout down in a droop. A tail sized for the plan's peak I4
       breaks both quiescent limits.
     - fatal
     - Tail sized for the transient excess only (0.4 uA eco, 6 uA full). IB lowered to 0.1 and
       1.5 uA. The pull-down current comes from the LCMFB's large-signal gain, not from I4
       alone.
     - undershoot, undershoot_eco, quiescent_eco, quiescent_full. The loadstep bench prints
       the sag of vrb (vrb_sag_mv).
   * - 3
     - Phase margin at bleed-only load with 100 pF. With the plan's idle Gm of 33 to 450 uS
       the margin is 3 to 6 degrees. 45 degrees needs
       Gm gmp Cg Cout <= (Go Cg + gmp Cgd)^2.
     - fatal
     - Small idle Gm (output branch idling at a small fraction of the input currents), Go
       raised by a shunt source-input device at vfb, slew current from the LCMFB. The error
       amplifier's file states the inequality with its numbers.
     - phase_margin at every corner, both modes, 10 and 100 pF, loads from bleed-only up.
   * - 4
     - The LCMFB triode gate stack at slow_cold (VGS of M6 plus VTH of the triode device with
       body effect) reaches 1.6 to 1.7 V, so the replica clamps and R rises 3 to 80 times.
     - serious
     - M6 and M7 deep in weak inversion, the triode device short and wide, its replica
       holding R times IB, and an rhigh in parallel bounding R. The stack still reaches
       1.46 V at 1.5 V, ss, -40 C in full mode (1.33 V in eco), so there the replica clamps
       and the rhigh bounds R.
     - phase_margin and low_line at slow_cold. The error amplifier's shortest bench at 1.5
       and 1.6 V, ss, -40 C, outside CI (``make crossings``).
   * - 5
     - The loops could not be broken: the buffer tied its own feedback inside the cell and
       the top tied vfb to vout.
     - serious
     - tumra_core brings out vfb, fb_ref, the error amplifier's reference input and the
       bias supply; tumra ties them.
     - stability and refbuf_loop run at every corner on tumra_core.
   * - 6
     - Bleed sized at the wrong 125 C case. With ff transistors and wcs rhigh the plan
       expected 4.5 to 6.6 uA of pass leakage against 3.5 uA of bleed.
     - serious
     - Leakage simulated at 1.3 V across the pass device. The kit gives 0.28 uA at fast_hot,
       far below the plan's estimate from the 3.3 V test condition, so the bleed (3.2 uA at
       typical) keeps its size and the pass device its length.
     - bleed_margin (leakage bench) at every corner, and the ff, 125 C, wcs crossing outside
       CI (``make crossings``).
   * - 7
     - CI time. About 400 runs, 300 of them dcerror, would exceed the time limit as
       transients.
     - serious
     - dcerror is a DC load sweep from the operating point, and no planted fault aims at it.
     - The CI log's wall time.
   * - 8
     - The pass device met 30 mA at 1.5 V, slow_hot, only with its gate at 0.1 V.
     - minor
     - Sized with the gate at 0.25 V: 3.6 mm gives 33 to 34 mA at ss, 1.5 V, both
       temperatures.
     - low_line at slow_hot and slow_cold.
   * - 9
     - The quiescent table left out the LCMFB replica's current.
     - minor
     - Added to the budget.
     - quiescent_eco, quiescent_full.
   * - 10
     - No bench measured the overshoot when 30 mA is released. A slow gate pull-up lets the
       pass device dump tens of pC into vout, about 0.45 V on 100 pF.
     - serious
     - The loadstep bench also releases the load with a 1 us edge and prints overshoot_mv.
     - release_overshoot (project row, 350 mV, both modes, 10 and 100 pF).
   * - 11
     - One fixed rhigh across each LCMFB resistor cannot bound R in both modes, since R must
       be 15 times larger in eco.
     - serious
     - An eco-sized rhigh stays in place and a full-mode rhigh is switched in parallel by
       mode_full through an hv NMOS.
     - phase_margin, undershoot and undershoot_eco, both modes.
   * - 12
     - Signed figures let dropout and an optimistic model pass: a fall of vout at 1.5 V gives
       a negative shift below the 1 % limit, as does a model that reads low.
     - serious
     - shift_pct is a magnitude, and so is the model's undershoot_error_pct.
     - tests/test_measure.py (a dropout of -8.3 % reads 8.3 %), low_line, tests/test_model.py
       (a model 50 % low or high reads 50 %), model_agreement.
   * - 13
     - Full-mode phase margin is worst near 40 uA of load, not at bleed-only load, where
       gmp = Go Cg / Cgd.
     - serious
     - The stability bench sweeps the load with 3 points a decade from bleed-only to 3 or
       30 mA and reports the worst margin.
     - phase_margin.

Not found faulty in the first review: the gate charge, the line-step gate tracking, settling
after a 1.32 V start-up peak, and the bleed's rhigh area. Not reviewed there: start-up
overshoot in detail, the bias block's own start-up, layout.

Review of the built changes
---------------------------

The first cut departs from the plan in its error amplifier (R IB of 33 mV, 1:25 output copies
with a shared source resistor that caps the output current, a permanent eco rhigh and a
switched full-mode rhigh in each LCMFB resistor), in tumra_core's ports (vrb_ea and vin_bias
brought out), in the bench loads (current sinks with 0.1 V of compliance), in the bias
current's spread over corners (0.5 to 2.55 times typical) and in the pass device (3.6 mm).
These changes went to one reviewer who had no part in them, with the requirements, the plan,
the first review and the built files. The reviewer worked cases by hand and with short
simulations at one corner on copies of the blocks.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 14
     - At slow_cold a 0 to 30 mA step collapses vout to 0 V. M1's well sits at vfb, so M1
       conducts in reverse from its drain into vfb and takes 3.82 of the 3.89 uA of I4. The
       gate stays high and the loop latches. The same state gave low_line 43.9 % and
       line_step 1416 mV at slow_cold.
     - fatal
     - The wells of M1, M3 and the shunt device moved to vrb. The step recovers, low_line at
       slow_cold is 0.21 %.
     - loadstep, lowline, linestep and dcerror at slow_cold.
   * - 15
     - The pull-down is limited by what can feed vrb. I4 can reach only about 5 IB, so M8
       peaks at 5.9 uA at typical and 2.6 uA at slow_cold, never reaching the 15 uA cap,
       while about 40 uA is needed within 48 ns of the 30 mA/us edge.
     - fatal
     - None in this first cut. It needs a class-AB source for the reference input or a
       transient-only pull-down path, a change of architecture that gets its own review.
     - undershoot (pending), loadstep's vrb_sag_mv.
   * - 16
     - Too little pull-down at small error: 0.2 to 0.6 uA at 100 to 150 mV, so the falling
       line step dips 336 mV at typical. R IB of 100 mV would triple the idle Gm past the
       stability bound.
     - serious
     - None yet, same fix as 15.
     - line_step (pending).
   * - 17
     - Eco release overshoot of 373 and 385 mV at slow_hot, the pull-up stopping at 3.4 uA.
     - serious
     - After the well fix of 14 the same run gives 287 mV at worst, within 350 mV. The eco
       source resistor was left as it is.
     - release_overshoot at slow_hot, eco.
   * - 18
     - Eco start-up peak of 1.535 V at fast_cold, with the gate lagging the ramp under a
       2.7 uA pull-up.
     - serious
     - After the well fix of 14 the worst peak is 1.397 V (slow_cold, full, 10 pF) and eco
       peaks are 1.33 to 1.37 V. Not fixed further. A larger eco pull-up or a soft start on
       vrb is the next step.
     - startup_peak (pending).
   * - 19
     - The dcerror sweep started from a bare operating point that needed the transient
       fallback, and two slow_cold eco samples swept into the latched state, giving
       dc_error_low of -996 mV and raising dc_error_high's sigma.
     - serious
     - The deck gives a nodeset at 1.2 V for vout and vrb, and the measurement fails a sweep
       whose first point is more than 0.1 V from 1.2 V. With the fix of 14 every sample
       regulates (worst -25.4 mV, 3 sigma).
     - dc_error_high, dc_error_low. tests/test_measure.py (a stalled start fails).
   * - 20
     - low_line and line_step would accept an output that never regulated, since two collapsed
       levels can lie within 1 % of each other.
     - minor
     - lowline, linestep and loadstep fail when the level before the step is more than 0.1 V
       from 1.2 V.
     - tests/test_measure.py (a collapsed low-line case fails).

Checked and found sound in that review: the top level's ties, the compliance load (0.5 % low at
0.3 V, exact above 0.5 V, no effect on the AC results), the triode-gate replica at 1.5 and
1.6 V with IB at half its typical value, the leakage against the bleed, start-up into a 30 mA
load at slow_cold, and the CPU time (longest run 29 s, the spec stage 248 s). Not reviewed
there: the crossings, the reference buffer loop beyond its figures, noise, PSRR, the model and
layout.

Revision 2
----------

The first cut collapsed in the load step because vrb sagged with vout, so the plan gained a
reference reservoir, start-up with it, large-signal targets for the error amplifier and a
higher idle current at vout. That revision went to two reviewers who had no part in it, one
for the reservoir and the idle point and one for the amplifier's step targets, with the
requirements, the plan and the first cut. They worked cases by hand. Cases R1 to R9 are theirs,
and the table gives what the built circuit does about each.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Go at vout does not damp the step. Once the pass device carries a milliamp, gmp Cgd
       outweighs Go Cg about twenty times, so a larger shunt leaves the 10 MHz ring during
       the edge and the limit cycle without an output-current cap.
     - serious
     - The amplifier's output current is capped by series limiters in both directions, and
       the cap was set against ringing at the fast corners and undershoot at the slow ones.
       The shunt sets the pass device's idle point and small-error gain, not damping. No
       extra damping at the gate was needed.
     - undershoot, step_rise and step_ripple (project rows, 24 mV peak to peak in the last
       10 us before each edge) at every corner, both modes, 10 and 100 pF.
   * - R2
     - The falling line step stays above 100 mV, because R IB of 33 mV gives too little
       pull-down at 100 to 150 mV of error to walk the gate down with vin.
     - serious
     - Full-mode LCMFB resistance raised (rhigh of 19 and 38 kohm beside the triode
       devices), spending the higher Go of the 25 uA shunt on small-error gain. Bleed-only
       load was rerun for the earlier limit cycle. The falling step still gave 115 mV at
       typical and up to 284 mV at slow_cold until the bias block's start-up leg was kept
       quiet through the edge (departure D2 below).
     - line_step at every corner, 10 and 100 pF; phase_margin over the load sweep;
       step_ripple.
   * - R3
     - A switched NMOS gate reservoir keeps a quarter to a third of its capacitance on vrb in
       eco, which slows the eco start-up.
     - serious
     - The switched part is cmim with its bottom plate on the switch. Only the permanent
       NMOS gate part (about 4.4 pF) stays on vrb in eco.
     - startup_settle at slow_cold, eco, 100 pF.
   * - R4
     - A 5u/0.5u mode switch isolates a 24 pF reservoir (about 7 kohm at 1.5 V, ss, -40 C,
       168 ns) and drops 140 to 280 mV at 20 to 40 uA.
     - minor
     - The switch is 30u/0.5u.
     - reservoir_switch (project row, at most 1.2 kohm) at every corner, and at 1.5 V, ss,
       -40 C in ``make crossings``; vrb_sag_mv in loadstep.
   * - R5
     - shift_fb (M4's gate) is left out of the slewing path. When vfb falls, M3 turns off and
       only its IB sink pulls about 105 fF, 7 mV/ns at slow_cold.
     - serious
     - A cmim from vfb to shift_fb carries the edge, and M3's well sits at its own source so
       that a falling vfb does not reverse-bias it. The phase margin was also run with the
       capacitor removed.
     - ea_lag_down and ea_lag_up (ea_step bench) at every corner; undershoot at slow_cold.
   * - R6
     - No kit resistor holds a V/R cap within 35 to 45 uA over the corners, and M8 (4u/1u)
       cannot carry 40 uA at slow_cold.
     - serious
     - The cap is vrb across 600 kohm of rppd in a small loop that senses vrb with a gate
       only, mirrored into a series limiter on M8 and on M5. M8 and M5 are 10u/0.5u. The
       window itself is not held: rppd alone spreads about 10 % each way over the corners,
       so the cap spans about 36 to 48 uA (pending).
     - ea_cap_down and ea_cap_up at every corner.
   * - R7
     - A knee set at 100 mV at 27 C falls to 78 mV when cold, where the loop collapses at
       slow_cold and rings at fast_cold.
     - serious
     - The knee is set near 125 mV at typical and follows temperature with nUT.
     - ea_knee rows (current at 100 and 150 mV of error as a share of the cap) at every
       corner; undershoot at every corner.
   * - R8
     - The pull-up had no target. Scaled with the pull-down it would reach about 120 uA and
       limit-cycle, and its path through M9/M10 is slow.
     - serious
     - The same limiter reference caps M5, and the up-side LCMFB resistor is half the down
       side's so that both knees sit together.
     - ea_lag_up, ea_cap_up, step_rise and step_ripple.
   * - R9
     - A 25 uA shunt gated from shift_ref couples a fifth to two fifths of every move of vfb
       into M1's gate.
     - serious
     - The shunt has its own level-shifting diode off vrb and its own sink.
     - ea_lag_up; step_rise.

Departures from Revision 2
--------------------------

The built circuit departs from the revised plan in eight places. They went to one reviewer who
had no part in them, with the requirements, the plan, both review tables and the built files.
The reviewer worked cases by hand and ran benches one corner at a time on a copy.

.. list-table::
   :header-rows: 1
   :widths: 4 40 30

   * - #
     - Departure
     - Reason
   * - D1
     - The reservoir is about 68 pF in full mode (64 pF of switched cmim, 4.4 pF of
       permanent hv NMOS gate) where the plan expected about 30 pF, and the buffer's tail
       is 6 IB in full mode (3 uA more).
     - vrb sagged 47 to 74 mV with 30 pF. Most of the sag builds during the 1 us edge, when
       the amplifier draws more than the tail.
   * - D2
     - tumra_bias changed: the kick pull-up's gate at vss, an NMOS gate capacitor on the kick
       node and a PMOS gate capacitor from pcore to vin.
     - The start-up leg fired on the falling line step at slow_cold.
   * - D3
     - M3's well sits at its own source (vfb). M1's and the shunt's stay at vrb.
     - A well at vrb left shift_fb creeping for 40 ns after an error step. With the well back
       at vrb the slow_hot lag was 6.9 ns.
   * - D4
     - Full-mode LCMFB rhigh of 19 kohm on the up side and 38 kohm on the down side.
     - M1's forward body bias when vfb rises made the pull-up knee about 40 mV lower.
   * - D5
     - The limiter reference senses vrb through a 1 us filter. In eco the rppd loop is off,
       two pb_ea units feed the limit diode and a shared 156 kohm source resistor softens the
       transfer.
     - The cap followed vrb's sag, and eco limit-cycled at 0.3 mA without the resistor.
   * - D6
     - The cap spans about 36 to 48 uA against 40 to 45 uA.
     - rppd's own corner spread.
   * - D7
     - dcerror gives ngspice's transient operating-point fallback 100 us.
     - The default 10 us left half-started sweep points at slow_cold, eco.
   * - D8
     - The amplifier's own configuration runs ea_alone, with the undrawn buffer replaced by
       its reservoir fed through 10 kohm.
     - A bench with an undrawn cell cannot judge the drawn amplifier.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 21
     - The cap rests on one 2u/1u limit diode. With the kit's hv NMOS mismatch, sigma of VT
       is about 5 mV there, so the cap moves about 5 % per sigma, about 15 % at 3 sigma.
       With the corner spread it can span about 31 to 55 uA, and 55 uA is where the plan's
       stand-in limit-cycled. No row runs the cap or the load step with mismatch. A copy
       with the limiters cut to 18 and 19 units gave 320 mV of undershoot at slow_hot
       (296 mV nominal), and with 24 and 25 units 145 mV at fast_cold with no ripple.
     - minor
     - None in this revision. The next step is a diode made of several limiter units, and a
       fixed-seed mismatch run on the load step at slow_hot and fast_cold.
     - undershoot, step_ripple (nominal only).
   * - 22
     - The pcore capacitor slows the bias start-up. At 1.5 V, ss, -40 C it settles in 18.8 us
       against 20 us, and mismatch is not run on that bench.
     - minor
     - Kept as a recorded crossing. A smaller capacitor, or one switched in after the core
       settles, would restore margin.
     - bias_startup at every corner; ``make crossings`` (bias_startup at ss_cold_1v5).
   * - 23
     - The amplifier's notes and the open list quoted figures from before the bias change and
       before the amplifier was drawn (slow_hot lags of 3.5 ns where the extracted amplifier
       gives 5.0 and 4.3 ns).
     - minor
     - Notes, README and open list rewritten from the CI run of commit 43cb971.
     - signoff/pending, printed by CI.

Checked and found sound in that review: a 0.5 ohm short of vout for 10 us at slow_cold in both
modes (the limiter reference keeps working with vrb at 0.82 to 0.86 V, and vout recovers within
10 to 20 us), a 60 mA overload in full mode, start-up into 30 mA (full) and 3 mA (eco) at
slow_cold, the dcerror sweep at slow_cold with 30 samples in both modes, ea_alone against
ea_step at slow_hot (within 0.6 %), the line step at slow_cold (56 mV), the eco start-up with
the reservoir, the floating plate in eco, the limiter filter's time constant and the
asymmetric LCMFB resistors, which carry no current at balance. Noted there and not covered by
a row: after the short is released vout peaks at 1.44 V (full) and 1.58 V (eco, above 1.32 V
for 2.5 us), because the gate sits at vss during the short. Not reviewed: noise and PSRR,
mismatch on bias_startup, the extracted load step at corners other than slow_cold, and layout.


The drawn amplifier in the regulator
------------------------------------

With tumra_ea's extracted netlist in the regulator, the slow_cold function bench limit-cycled at
light load (doc/failures.md). A first fix, 0.5 pF from vout to the gate in tumra_pass, went to
one reviewer with no part in it, who ran benches one corner at a time on a copy. The fix that
stands replaces it (D9).

.. list-table::
   :header-rows: 1
   :widths: 4 40 30

   * - #
     - Departure
     - Reason
   * - D9
     - tumra_ea's layout shortens the slewing nets (two-finger core units, spaced mirror
       column), xcshift is 1.9 pF, the full-mode LCMFB resistors are 17 / 34 kohm and the
       shunt has 17 diodes (about 27 uA).
     - The extracted coupling brought a large-signal limit cycle at slow_cold and cost
       about 4 deg of margin at fast_cold. The loop keeps no compensation capacitor.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 24
     - The vout-to-gate capacitor also held the small-signal margin. Without it the extracted
       amplifier gave 43.3 deg at fast_cold, full mode, 100 pF, and the specification's loop
       has no compensation capacitor.
     - fatal
     - Capacitor removed. Margin taken back inside tumra_ea (D9), 46.3 deg there, and
       45.9 deg with xcshift removed as well.
     - phase_margin at every corner.
   * - 25
     - The first fix's margin was compared with the schematic amplifier's, not the extracted
       one's without the fix.
     - serious
     - Both now quoted from the extracted amplifier (44.2 and 46.3 deg) in doc/failures.md.
     - phase_margin.
   * - 26
     - The limit-cycle margin was shown only at slow_cold, nominal. The cap spreads with
       mismatch (case 21), and the fast corners have a history of limit cycles.
     - serious
     - Not closed. The function bench, whose plateaus show a limit cycle, runs at every
       corner. No step bench runs with mismatch.
     - function and step_ripple at every corner (nominal).
   * - 27
     - A vout-to-gate capacitor costs line-step margin and PSRR.
     - serious
     - Removed with case 24. Line step at slow_hot is 75.5 mV.
     - line_step.
   * - 28
     - The 10 pF undershoot at slow_hot was 336 mV, and no row holds undershoot at 10 pF.
     - minor
     - Not a limit of the specification, which takes 100 pF. It is 379 mV now and printed
       by the loadstep bench.
     - loadstep output at 10 pF.
   * - 29
     - The step_rise and step_ripple rows rely on the deck's default cload of 100 pF to share
       the undershoot rows' runs.
     - minor
     - Kept. The row's text says 100 pF, and the deck's default is the specification's.
     - signoff validate; loadstep.
   * - 30
     - The amplifier bench's 20 ns maximum step applies throughout and was compared with
       1 ns steps at typical only.
     - minor
     - Comment corrected. slow_hot not compared.
     - ea_step, ea_alone.
   * - 31
     - Records (open list, failures, amplifier notes) still described the schematic
       amplifier.
     - serious
     - Rewritten with this change.
     - signoff/pending, printed by CI.


Revision 3: the amplifier in large signal
-----------------------------------------

Runs of the landed design outside the rows found a large-signal limit cycle at slow_cold after
load steps from bleed-only load, an undershoot into 10 pF above 350 mV at slow_hot, two
feedback loops inside tumra_ea that no bench showed, and block benches that held the
amplifier's output with an ideal source. Each now has a bench and a row.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 32
     - At slow_cold, full mode, steps from bleed-only load to 3 to 14 mA leave vout in a
       limit cycle of about 300 mV peak to peak, its mean about 110 mV low.
     - serious
     - Not fixed. Four attempts are recorded in doc/failures.md (cases 36 to 49 below). Each
       one that stops the cycle adds gate capacitance and breaks another row.
     - plateau_ripple, plateau_mean and their _fast rows at every corner (open);
       ``make plateau-grid`` for the wider grid.
   * - 33
     - 0 to 30 mA into 10 pF gives 379 mV at slow_hot.
     - serious
     - The pass device at L = 0.4 um (the kit's minimum) instead of 0.45 um, with bleed legs
       of 62 um to hold the no-load current. Three other attempts are recorded in
       doc/failures.md.
     - undershoot_10p at every corner.
   * - 34
     - The limiter reference and the triode-gate replica are feedback loops with no bench.
       The limiter reference has 41.3 deg at slow_hot, 22.2 deg at fast_hot and no margin
       in eco mode.
     - serious
     - Replica: met (at least 84.5 deg). Limiter reference: a nulling resistor (rppd, about
       100 kohm) in series with xcconv, and xswconvpark holding conv_gate at vin in eco mode,
       where the reference then has no loop. The stability bench starts from the settled
       state (node sets and a 500 us fallback), since its eco operating points fell off
       regulation with the change.
     - limit_ref_phase_margin (full mode), limit_ref_parked (eco mode), replica_phase_margin
       (both modes), every corner.
   * - 35
     - ea_step and ea_alone held the gate with a voltage source and drove vfb from a
       controlled source.
     - minor
     - The gate drives the pass device through a zero-volt source, and vfb comes from its
       own source through 20 ohm.
     - ea_step, ea_alone.

A first cure for case 32 (pass device 5.4 mm, output-current cap from vrb across rhigh in
place of rppd, so that it falls at cold and holds at hot) went to one reviewer who had no part
in it, with the requirements, the plan, the earlier reviews and the netlists. The reviewer
worked cases by hand and simulated nothing. That change was withdrawn on cases 36 to 39.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 36
     - With the cap on rhigh (0.60 of typical at fast_hot) the fast_hot cap reaches about
       75 uA, and the met rows ea_knee_soft_down and ea_knee_soft_up fall below 50 % of it
       at 150 mV.
     - serious
     - Change withdrawn. ea_step on the attempt read 74.5 uA and 46.9 % at fast_hot.
     - ea_step at every corner.
   * - 37
     - The 10 pF undershoot at slow_hot rises with the gate capacitance (379 to 410 mV).
     - serious
     - Change withdrawn. The row stays open.
     - undershoot_10p.
   * - 38
     - The cure depends on the passives' corner. At ss, -40 C with bcs passives the cap is
       about 46 uA with the knee as sharp as at slow_cold.
     - serious
     - Change withdrawn. Any later cure must be run at this crossing.
     - plateau at the ss, -40 C, bcs crossing (not run through signoff).
   * - 39
     - The cap on rhigh spreads 2.4 times over the corners against the 40 to 45 uA window.
       A current limit copying it would spread the same way.
     - serious
     - Cap kept on rppd. The current limit takes its own rppd reference.
     - ea_cap_down, ea_cap_up (open).
   * - 40
     - An eco park holding conv_gate at vin leaves both caps near 1 uA for 1 to 3 us after a
       change from eco to full, until the tail pulls conv_gate down.
     - minor
     - The park was withdrawn then and is now drawn (case 34). In the review of cases 50 to
       58 conv_gate came down in about 0.3 us at slow_cold, and vout through mode changes
       moved by at most 1 mV against the cell without the park (scratch runs). A
       make-before-break feed into the limit node goes with the mode-change work.
     - modeswitch (not built).
   * - 41
     - The gate and vout wire loads and the leakage figures were sized for the 3.6 mm array.
     - minor
     - Moot with the 3.6 mm device kept.
     - leakage, bleed_margin.
   * - 42
     - Eco mode drives 1.5 times the gate with the same cap, so its recovery after a 1 mA
       release slows.
     - minor
     - Moot with the 3.6 mm device kept. plateau_ripple_eco is open at slow_hot.
     - plateau_ripple_eco.

Found sound in that review: the larger device's leakage against the bleed (about 7.6 times),
the quiescent budgets, the phase-margin bound at fast_cold, start-up, the falling line step,
headroom at 1.5 V, ss, -40 C, the nulling resistor's placement above 1/gm of the source device
at every corner, the release rise, the fast_hot limit-cycle margin and the CI time of a settled
plateau bench.

A second cure for case 32 (pass device 5.04 mm, full-mode LCMFB resistors of rppd in place of
rhigh, cap kept on rppd) went to another reviewer with no part in it, with the same material
and the runs made on it. The reviewer worked cases by hand and simulated nothing. Its CI run
then failed on case 48, so it was withdrawn too.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 43
     - At ss, -40 C with bcs passives the rppd resistors do not soften the knee, and the cap is
       about 46 uA, so a 3 mA step at 30 mA/us still limit-cycles on a scratch deck. The
       cure's margin is 1.4 against 1.3 times the device.
     - serious
     - Change withdrawn. A cure needs margin over the cap's corner and mismatch range.
     - plateau at the ss, -40 C, bcs crossing (not run through signoff).
   * - 44
     - Steps to 1 and 5 mA and the 10 pF cases were not run before the netlist claimed the
       cycle stops from 1 to 14 mA.
     - serious
     - Claim removed with the change. ``make plateau-grid`` covers those levels.
     - plateau grid.
   * - 45
     - Undershoot at slow_hot of 328.6 mV keeps 21 mV against the locked 350 mV, while a cap
       about 3 sigma low adds about 24 mV. No load step runs with mismatch.
     - serious
     - Change withdrawn. A mismatch load step is not built.
     - undershoot (nominal only).
   * - 46
     - The 10 pF undershoot at slow_hot rises to 426.4 mV, and eco's first dip deepens.
     - serious
     - Change withdrawn.
     - undershoot_10p, undershoot_eco.
   * - 47
     - plateau_ripple_eco at slow_cold rises from 11.9 to 28.4 mV, more than in proportion to
       the gate capacitance.
     - minor
     - Change withdrawn.
     - plateau_ripple_eco.
   * - 48
     - Most rows were not rerun on the change, and an earlier run with a larger device left
       the stability bench's eco operating point off regulation.
     - serious
     - Its CI run missed dc_error_low at slow_cold (-41.6 mV against -40 mV) and the
       stability bench's eco operating point at typical (vout 0.847 V). Change withdrawn.
     - CI run of 2a22c69.
   * - 49
     - Records still gave the 3.6 mm device, its wire loads and a 6 pF gate.
     - minor
     - Moot with the change withdrawn.
     - signoff/pending as printed by CI.

Found sound in that review: the 5.04 mm device's leakage against the bleed (8.2 times), the
DC error at slow_hot, low_line and the falling line step, the eco start-up at slow_cold, the
phase margin at fast_hot, the unchanged knee at fast_cold, the model (nothing in it fixes the
pass device's size) and the layout's DRC and LVS.

The limiter reference's cure (nulling resistor and eco park), the 0.4 um pass device with the
62 um bleed legs, and the stability bench's node sets and 500 us fallback went to a third
reviewer with no part in them, with the requirements, the plan, the earlier reviews, the
netlists and a ``make check`` run of the work tree. The reviewer worked cases by hand and ran
about 40 scratch simulations.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 50
     - refbuf_loop at typical, eco, finds no operating point at 3 mA (its 100 us transient
       fallback fails with a timestep too small), so refbuf_phase_margin has no value. Only
       the cell with both the nulling resistor and the park does this.
     - serious
     - The buffer loop bench takes the stability bench's node sets. It gives 105.0 to
       109.9 deg in eco mode.
     - refbuf_phase_margin, every corner, both modes.
   * - 51
     - The stability bench's 500 us fallback is never used at the five corners, and if it
       were, nothing would record it.
     - minor
     - Open. The inner loop benches fail on any transient fallback. The stability and buffer
       loop benches do not yet, and the settled-state work on dcerror and refbuf_loop takes
       this with it.
     - stability, refbuf_loop.
   * - 52
     - The 0.4 um pass device has less Cgd, and the slow_cold limit cycle deepens slightly
       (352.1 mV against 347.3 mV at its worst).
     - minor
     - Recorded in doc/failures.md. The plateau rows stay open.
     - plateau_ripple, plateau_mean and their _fast rows.
   * - 53
     - undershoot_10p at slow_hot keeps 12.6 mV against 350 mV at the nominal cap, while a
       3 sigma low cap adds about 24 mV (case 45), and the pass device's gate wiring is not
       drawn yet.
     - minor
     - Open. No load step runs with mismatch, and tumra_pass is drawn later.
     - undershoot_10p (nominal only).
   * - 54
     - dc_error_low at slow_hot is -35.6 mV, 4.4 mV inside the limit, and the change's own
       figures quoted slow_cold.
     - minor
     - Records quote slow_hot.
     - dc_error_low.
   * - 55
     - README, datasheet, amplifier notes, this table's case 40, the open list and the
       crossings' standing still described the design before the change.
     - minor
     - Rewritten from the CI run of 69d7e4b. The crossings have not been rerun.
     - signoff/pending as printed by CI.
   * - 56
     - limit_ref_parked had not passed a signoff run, because its 0.47 mV against 50 mV
       tripped the sign-off's unit check.
     - minor
     - The limit loop bench prints park_mv as is (as_printed).
     - limit_ref_parked.
   * - 57
     - Not from this change (the cells of 77c9f55 do the same): at bleed-only load into
       10 pF, fast_hot, the change from full to eco lifts vout to 1.358 V, because vrb is
       kicked up 72 mV as the reservoir switch opens, and the change from eco to full dips it
       96 to 103 mV. At typical, 1.302 V and -67 mV.
     - serious
     - Open, with the mode-change work (the kick on vrb, make before break).
     - modeswitch (not built).
   * - 58
     - Not from this change: the stability and buffer loop benches feed vin without the
       0.1 ohm that the other benches have.
     - minor
     - Open, with the bench repairs.
     - stability, refbuf_loop.

Found sound in that review: the nulling resistor (about 100 kohm, against 11 to 25 kohm of
1/gm in the source device at every corner, and no effect on the cap or the undershoot in a load
step with it shorted), the park (no eco current, conv_gate 0.10 to 0.47 mV below vin), the node
sets (every operating point converged without the fallback, and matched the level a transient
settles to), the bleed against the pass device's leakage (13.6 times at fast_hot, 8.2 times at
the ff, 125 C, wcs crossing), and the shorter device's quiescent current, phase margin, model
agreement and eco release.


Revision 4: a cap that falls with temperature
---------------------------------------------

The plateau rows stayed open at slow_cold after four attempts on knobs that are flat over
temperature. Revision 4 of the plan makes the output-current cap fall with temperature and
redraws the amplifier's core. Its review (the design review, Revision 4 review, R15 to R20)
went to one reviewer before the work began. Cases 59 to 64 are those findings and what was
built for each.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 59 (R15)
     - The runs that settled removed limiter units, while the plan kept the units and lowered
       the diode's current, whose knee, lag and settling of the shared limit node were not
       known.
     - serious
     - The sweep scales the current into the limit diode with the units kept, the form that
       was built, on the deciding plateaus at the cold corners and the undershoot rows at the
       hot ones.
     - ``make cap-sweep`` (runs/cap_sweep.txt); the plateau rows, undershoot and
       undershoot_10p at every corner.
   * - 60 (R16)
     - A UT ln(K) voltage cannot be forced across an rppd returned to vss by the NMOS-input
       loop, and returned to vrb its current would come from the reference buffer. A
       self-biased reference has a zero-current state.
     - serious
     - A weak-inversion PMOS pair with its tail from pb_ea (IB/8, no start-up) and a gain
       device hold its offset across rppd to cap_tap. The string's current comes from the flat
       loop's source at vin, never from vrb.
     - cap_ref_phase_margin and cap_ref_parked (cap_loop) at every corner; startup,
       bias_startup, dc_error_low and dc_error_high.
   * - 61 (R17)
     - Rows on the cap per kelvin within 10 % of typical fail at four corners by design.
     - serious
     - No per-kelvin row. ea_cap_down and ea_cap_up (40 to 45 uA at every corner) were
       replaced by rows where the cap binds.
     - ea_cap_need (slow_hot), ea_cap_bound_down and ea_cap_bound_up (fast_hot),
       ea_cap_edge_down and ea_cap_edge_up (slow_cold), on ea_step and ea_alone.
   * - 62 (R18)
     - The resistor corner moves the cycle to ss, -40 C with bcs passives, and a law in T alone
       leaves the cap there above the value known to settle. The 1.5 V crossing was not
       covered.
     - serious
     - The tap (rppd over rhigh) steepens the law and cancels R_cref's corner spread. The
       bcs crossing sits at 19.8 / 21.2 uA against 23.0 / 23.9 uA that settle there. At
       1.5 V, below the specification's supply, no cap down to 19.5 uA settled in the sweep,
       since the pull-down's knee stays past 100 % there. That crossing is left open.
     - runs/cap_sweep.txt; ``make plateau-crossings`` (runs/plateau_crossings.txt);
       signoff/pending (crossings).
   * - 63 (R19)
     - One 2 um2 limit-diode unit and a small reference pair give a mismatch spread wider than
       the margin at either end of the law.
     - serious
     - A limit diode of 36 units and a reference pair of 2 and 8 units of 10u/4u. Rows hold
       the cap's 3 sigma spread over 30 samples within 10 % at slow_hot and slow_cold. It is
       10.5 / 10.3 % at slow_cold (pending) and under 6 % at slow_hot (CI run of dc2e3a5).
     - ea_cap_spread_down and ea_cap_spread_up on ea_step and ea_alone; undershoot_10p at
       slow_hot; the plateau rows at slow_cold.
   * - 64 (R20)
     - A current limit derived from the cap's reference would move 2.16 times, past the 45
       to 90 mA window.
     - minor
     - The output current limit is to keep a flat reference of its own. The flat loop stays
       in tumra_ea for that. The limit is not built.
     - limit_current (not built).

The built change (5d94ffd) then went to one reviewer who had no part in it, with the
specification, the plan, the review above and the built files. The reviewer worked cases by hand
from the netlists and the kit's models and ran single benches and scratch decks at one corner at
a time (schematic, and the extracted amplifier for the plateaus), but no mismatch run, no DRC or
LVS and no extracted slow_hot load step.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 65
     - After each change from eco to full mode the cap reference took 10.8 us (typical) to
       25.3 us (slow_cold) to reach 90 % of its current, because the pair slewed cref_out's
       1 pF up from vss. Until then the limit diode had no current, and a 3 to 30 mA step 10 us
       after the change at slow_cold took vout below 0 V, where 3241d9c undershot 80.5 mV.
     - serious
     - cref_out is parked in eco mode on a replica of the gain device, the gain branch is
       opened, and ptat is held at vss (34ded98, then cases 72 and 75). The copy now reaches
       90 % within 0.07 to 1.31 us and the same step leaves vout at 1.077 V or above
       (doc/failures.md). The copy still starts from zero, and it overshoots 1.8 to 6.3 times
       for 3 to 5 us, which at slow_cold puts the cap above the cycle's edge (case 76). Both
       are open for the mode-change work.
     - Scratch decks, not committed. modeswitch (not built).
   * - 66
     - The cap rows judged the nominal cap and its spread apart, so a part at the edge row's
       limit plus 3 sigma could reach the cap that cycled at slow_cold, and one at the need
       row's limit less 3 sigma could miss undershoot_10p at slow_hot. A sigma from 30 samples
       is itself known only to about 13 %.
     - serious
     - ea_cap_need, ea_cap_edge_down and ea_cap_edge_up now hold the mean less or plus 3 sigma
       of 30 samples to their limits. The sigma/mean rows stay.
     - ea_cap_need, ea_cap_edge_down, ea_cap_edge_up on ea_step and ea_alone.
   * - 67
     - The reference's own mismatch is 2.2 to 3.2 % of cap per sigma at the cold corners by hand
       calculation, above the plan's aim of 2 %, and the 6:1 NMOS mirror is the larger term. At
       ss, -40 C with bcs passives the spread is 12.0 / 12.2 % (3 sigma), and fast_cold has no
       spread row.
     - minor
     - Open. The spread rows miss at slow_cold by a little (10.5 and 10.3 % at 3 sigma on
       dc2e3a5) and are met at slow_hot. A mirror of four times the area left the schematic
       spread as it was (doc/failures.md), so the mirror is not the larger share.
     - ea_cap_spread_down and ea_cap_spread_up; runs/crossings.txt; signoff/pending
       (crossings).
   * - 68
     - The tap is a fixed share of vrb, so the planned output trim (up to 62 mV of vrb) moves
       the cap by 0.7 to 2 times its own 5.2 %, the wrong way at both ends, which would take
       the slow_hot -3 sigma part under the need and the slow_cold +3 sigma part over the edge.
     - serious
     - Open until the trim is built. The string that makes the tap is to sense a node that the
       trim does not move, such as fb_ref.
     - The cap rows at the trim's end codes (not built).
   * - 69
     - At ss, -40 C, 1.5 V the extracted plateaus still cycle (405 and 367 mV into 100 and
       47 pF after 3 mA with 1 us edges), because the triode gate replica runs out of drive
       there, not because of the cap. The case was listed nowhere.
     - serious
     - Recorded and listed. 1.5 V lies below the specification's supply, so no row is missed.
       A cure in the replica's headroom is a second change and goes to its own review.
     - runs/plateau_crossings.txt, runs/cap_sweep.txt, signoff/pending (crossings).
   * - 70
     - The records did not match the built design. The sweep ran b87fff5's form (one diode unit,
       its copy scaled), pending named removed rows and old figures, the margin records were
       missing, and the documents did not describe the reference.
     - minor
     - The edge was not measured again in the built form. The plateau grid and the plateau
       crossings on 5d94ffd show the built form settling at every slow_cold and bcs case.
       pending, runs/ and the documents are brought up to date.
     - runs/plateau_grid.txt, runs/plateau_crossings.txt, runs/plateau_doubled.txt,
       signoff/pending, doc/amplifier_notes.md.
   * - 71
     - The flat reference's string is now rhigh over rppd, so its current spreads 2.3 times
       over the corners and cannot serve the current limit. limit_ref_parked's text named a
       copy device that no longer exists.
     - minor
     - The row's text is corrected. The current limit is to have its own string of rppd.
     - limit_current (not built).

Found sound in that review: the reference's headroom at every corner and at 1.5 V, no
zero-current state, cap_loop's margin (61.4 to 80.4 deg by the reviewer's own loop deck), the law
over the resistor corners (the diode current with bcs passives 0.94 to 1.09 times its wcs value),
the quiescent currents (57.17 uA full and 6.81 uA eco at typical before the eco park), eco mode
with no current returned through vrb, the extracted slow_cold plateaus of the CI rows, and the
schematic undershoot into 10 and 100 pF at typical and fast_cold.

The eco park of case 65 (34ded98) went to a second reviewer with no part in it, who read the
netlist and the layout script and worked cases by hand from the kit's parameters. Nothing was
simulated in that review.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 72
     - In eco mode ptat has no driver, and the pair's tail still ran, so the share of it that
       flowed into the park depended on where ptat was left. With ptat at vss after a long
       stay in eco, the park would rise 20 to 34 mV, and at fast_hot sit about 14 mV above the
       full-mode level by hand calculation, so the copy would restart at about 1.4 times its
       current.
     - serious
     - A switch (xswptatpin) holds ptat at vss in eco mode, which also ties the string and the
       tap to vss, so the pair's share into the park is fixed, and it feeds the replica in place
       of a source of its own. The floating island also cost convergence: the CI run of 34ded98
       found no eco operating point in 4 of 300 dc_error runs at slow_cold and in limit_loop
       there, which the hold cures.
     - dc_error_low, dc_error_high and limit_ref_parked at slow_cold; scratch decks, not
       committed (park 40 to 125 mV below the full-mode level); modeswitch (not built).
   * - 73
     - The park's margin has a mismatch spread of about 4.7 mV per sigma by hand calculation,
       14 mV at 3 sigma, against the least nominal margin.
     - minor
     - The replica went from 1/12 to 1/8 of the gain device's W/L, and the least nominal margin
       is now 40 mV (fast_cold), against about 15 mV at 3 sigma by hand calculation (case 78).
       No mismatch run covers it.
     - Not covered.
   * - 74
     - After a start-up in eco mode the park charges from the feed alone, in about 27 to
       114 us by hand calculation, and a change to full mode within that time restarts as
       slowly as before the fix.
     - minor
     - Open, for the mode-change work.
     - modeswitch (not built).
   * - 75
     - The replica was 12 um long, beyond the model's fitted length range of 0.45 to 10 um for
       the hv NMOS, and its level rested on the threshold's length dependence there.
     - minor
     - One 1u/8u device.
     - The netlist.

Found sound in that review: the feed's and the switches' headroom at 1.6 V and -40 C, the
source switch's degeneration of the gain device (under 4 %, its pole above 1 GHz), the added eco
current (12.5 nA at typical), power-up in full mode, and the change from full to eco mode. The
fixes for cases 72 and 75 came after it and have not been reviewed.

The hold of ptat (dc2e3a5) went to a third reviewer with no part in it, who worked by reading and
hand calculation. Nothing was simulated in that review.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 76
     - The copy's overshoot after a change to full mode comes from the tap, which now starts at
       vss and waits about 1.3 us (typical) for the flat loop. Until then the cap loop settles
       at its level with no tap, 2.86 times the final current at typical, and it comes down
       slowly because the pair pulls current out of cref_out only through its 6:1 mirror
       (31 nA against 144 nA pushed in at typical). Make-before-break of the eco feed would not
       help, since xmlimeco at full IB alone would give 2.7 times the copy.
     - serious
     - Open, for the mode-change work. The cheapest fix seen is to release the cap reference's
       park 1.5 to 3 us after the flat loop, which delays the copy by as much. Keeping the string
       alive in eco mode would cost about 1 uA.
     - modeswitch (not built).
   * - 77
     - After a start-up in eco mode the park charges from the pair's share alone (9.6 nA at
       typical), in about 56 to 68 us at typical and up to 135 us at half the typical IB.
     - minor
     - Open, for the mode-change work, with case 74.
     - modeswitch (not built).
   * - 78
     - Records out of date: case 67 said the CI corners meet the spread rows, the pending
       entries named no commit, and case 73's spread predated the change (about 15 mV at
       3 sigma now, leaving 25 mV of the least margin).
     - minor
     - Brought up to date.
     - signoff/pending, this table.

Found sound in that review: the pair's split with ptat at vss (fixed by geometry, mismatch moves
the park by about 0.1 mV), no floating node in eco mode, xswptatpin's off leakage in full mode at
125 C (0.2 to 0.7 % of the cap, on the safe side), both transitions, the eco current and the
replica's length.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 79
     - In runs of 6feddef outside the rows, some mismatch samples exceed 350 mV on the 10 pF
       step, full mode oscillates below 1.6 V at cold and eco line steps exceed 100 mV.
     - minor
     - Datasheet known limits.
     - No bench.
