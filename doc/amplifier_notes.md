# Error amplifier

The error amplifier (tumra_ea) is the class-AB current-mode transconductance amplifier of the
reference paper on output-capacitorless LDOs (Section II, Fig. 2), with source inputs. M2 and
M3 are level-shift diodes from vrb and vfb. When vfb falls below vrb, M4 turns on and M1 off.
When it rises, the reverse happens. The difference of their currents flows through the local
common-mode feedback resistors (the triode devices MR1 and MR2 with rhigh in parallel), which
turn it into a large swing at up and down. M8 pulls the gate down, and M5 pulls it up through
the M9/M10 mirror. A series limiter on each output device caps the output current.

The full-mode resistance on the up side is half that on the down side. M1's source sits above
its well when vfb rises, and the smaller resistor offsets that forward body bias. No current
flows in the resistors at balance, so the asymmetry leaves no idle offset. The netlist gives
each size with its reason.

## Stability bound

The loop has two nodes, the gate (Cg) and vout (Cout, Go), coupled by the pass device's Cgd and
gmp. It keeps 45 degrees of phase margin while

    Gm gmp Cg Cout <= (Go Cg + gmp Cgd)^2

At the worst load, where gmp Cgd equals Go Cg, this becomes Gm <= 4 Go Cgd / Cout. The shunt at
vfb raises Go, and the output devices idle at a sixth of M6 and M7, which keeps the idle Gm
small. The phase_margin row judges the result at every corner, and the datasheet gives the
margins.

The cmim from vfb to shift_fb carries a falling vfb onto M4's gate, which M3 alone leaves to its
IB sink. It bypasses a level shifter, so the margin was also run with it removed, to check that
the capacitor is not what holds the loop stable. On a copy, before the bias block changed,
typical gave 62.1 deg and fast_cold 51.1 deg without it, against 62.1 and 51.2 deg with it
(full mode, 100 pF). It is now 1.9 pF, against the drawn wiring on shift_fb, and the drawn
amplifier gives 45.9 deg at fast_cold without it against 46.3 deg with it (signoff sim of the
stability bench, full mode, 100 pF).

## Step behaviour

Two testbenches step the error and read the output current. ea_step (in signoff/tumra.toml)
runs tumra_ea with the drawn bias and the reference buffer, so vrb comes through the reservoir.
ea_alone (in signoff/tumra_ea.toml) replaces the undrawn buffer by its reservoir, fed from the
reference through 10 kohm. Both share the rest.

- The gate drives its next stage, tumra_pass, whose drain sits on a 1.2 V source through 10 ohm
  together with tumra_bleed. A zero-volt source between the amplifier's gate pin and the pass
  gate reads the output current. In ea_alone the pass device and the bleed are schematics.
- The gate's idle level (vdd - 0.6 V) comes through 150 kohm, which gives about 1 us against the
  pass gate's capacitance of about 6 pF. It is restored long before the next event and barely loads the gate during
  one.
- vfb comes from an independent source through 20 ohm, the reactance of 100 pF near 80 MHz.
  When vfb rises above vrb, M1 and the shunt turn hard on and vfb draws a large current, so a
  larger resistance would not hold the error. The source's levels lie a few mV past the
  intended errors to make up that drop and the sag of vrb.
- The error steps to 100, 150 and 400 mV in 1 ns and ramps to 150 mV at about 30 mV/ns, both
  ways. Events start at 40 us, 4 us apart, and hold for 30 ns, since the pass gate moves up to
  0.27 to 0.37 V in that time (largest gate travel, below).
- Each current is the change from its idle value (60 to 10 ns before the event) to its mean
  from 15 to 25 ns after the event starts. The lag runs from the moment the error passes
  100 mV on the 150 mV step to the moment the current has made 63 % of that change.
- The error is read as v(vrb) - v(vfb). If its mean from 5 ns after the edge to 25 ns misses
  the intended level by more than 5 %, the bench fails.

ea_step, full mode, CI run of dc2e3a5 (amplifier and bias extracted, pass device at 0.4 um):

| Full mode | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| lag, pull-down / pull-up (ns) | 1.64 / 2.32 | 1.30 / 2.02 | 3.14 / 3.73 | 0.64 / 1.47 | 1.69 / 2.70 |
| lag on the ramp, down / up (ns) | 1.88 / 2.34 | 1.52 / 2.03 | 3.35 / 3.79 | 0.61 / 1.31 | 2.08 / 2.65 |
| pull-down at 100 / 150 / 400 mV (uA) | 13.6 / 26.2 / 29.0 | 16.6 / 20.7 / 21.0 | 6.2 / 21.8 / 38.8 | 15.0 / 17.5 / 18.9 | 10.4 / 26.2 / 39.8 |
| pull-up at 100 / 150 / 400 mV (uA) | 18.6 / 26.4 / 30.1 | 20.8 / 20.8 / 22.4 | 12.4 / 31.6 / 39.5 | 14.9 / 17.4 / 20.5 | 13.4 / 29.8 / 40.6 |
| share of the cap at 100 mV, down / up (%) | 47.0 / 61.9 | 79.2 / 92.7 | 16.0 / 31.5 | 79.0 / 72.8 | 26.1 / 33.0 |
| share of the cap at 150 mV, down / up (%) | 90.1 / 87.8 | 98.6 / 92.8 | 56.2 / 80.1 | 92.2 / 84.6 | 65.8 / 73.5 |
| largest gate travel (mV) | 216 | 186 | 263 | 138 | 206 |

The cap's mismatch spread over 30 samples (sigma over mean, down / up) is 0.0350 / 0.0344 at
slow_cold and 0.0185 / 0.0194 at slow_hot, and its mean plus 3 sigma at slow_cold is 23.3 /
24.8 uA, its mean less 3 sigma at slow_hot 36.7 uA (pull-down), from the same run.

ea_alone, full mode, CI run of dc2e3a5 (amplifier and bias extracted):

| Full mode | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| lag, pull-down / pull-up (ns) | 1.60 / 2.32 | 1.26 / 2.04 | 3.05 / 3.74 | 0.64 / 1.44 | 1.69 / 2.64 |
| cap, pull-down / pull-up (uA) | 29.1 / 30.1 | 21.0 / 22.4 | 38.8 / 39.5 | 19.0 / 20.5 | 39.9 / 40.6 |
| share of the cap at 100 mV, down / up (%) | 48.2 / 61.5 | 80.9 / 92.6 | 17.1 / 30.7 | 78.5 / 73.2 | 25.4 / 34.3 |
| share of the cap at 150 mV, down / up (%) | 90.5 / 87.7 | 98.7 / 92.8 | 58.9 / 79.6 | 92.1 / 84.9 | 65.4 / 74.6 |

Against these rows the amplifier misses its lag at slow_hot, the 90 % sharp-knee limit on the
pull-up at slow_cold, and the cap's spread at slow_cold, and ea_alone's ea_cap_edge_up reads
25.17 uA against 25.1 uA there. signoff/pending lists each miss.

Eco mode is not run on these benches, since their rows are full-mode only.

## Output-current cap

The cap falls with temperature, because the knee's width scales with n UT and a flat cap made
the amplifier a relay at slow_cold (doc/failures.md). It is set by a current into the limit
diode (36 units of 2u/1u, six in series six times), which the limiter units on M5 and M8 copy.

    I_cap = 4 (n UT ln 24 - V_tap) / R_cref,   V_tap = vrb R_tap / (R_conv + R_tap)

- A weak-inversion PMOS pair (2 and 8 units of 10u/4u) on a 6:1 NMOS mirror runs at a density
  ratio of 24. Its tail is IB/8 from pb_ea, so it needs no start-up.
- A gain device and a PMOS source close the loop, which holds the pair's offset across
  R_cref (139 kohm of rppd) from ptat to cap_tap. Four copies of the source feed the diode.
- cap_tap is the tap of the flat reference's string, 72 kohm of rppd (R_tap) under 1.13 Mohm of
  rhigh (R_conv). Its share of vrb rises with temperature and at the low resistor corners, so
  the cap falls about 1.8 times from 125 to -40 C and holds over the resistor corners. The
  reference's own current also flows through R_tap, which lifts V_tap by a few mV and softens
  the law a little.

The flat reference keeps its loop, which now only sets the tap. An NMOS pair senses vrb through
a 1 us filter (rhigh and cmim) and a PMOS source drives the string, so no string current returns
through vrb, and vrb's sag in a step does not move the cap. The string now ends in xswconv, which opens it in eco mode.
The loop is compensated by a Miller capacitor across the source device with 100 kohm of rppd in
series. The regulator's output current limit, not yet built, is to take a flat reference of its
own, as the design review's Revision 4 review (R20) asks.

In eco mode xswcrefpark holds cref_gate at vin, so the copy carries nothing, and two pb_ea units
feed the diode as before. xswcrefgain opens the gain branch, xswptatpin holds ptat, and with it
the string and the tap, at vss, and xswcrefoff holds cref_out on a replica of the gain device (an
eighth of its W/L), which the pair's larger side feeds from the IB/8 tail. The park sits 40 to
125 mV below the full-mode level. After a change to full mode the loop then restarts within
about 2 us, where it took up to 25 us when cref_out was held at vss, but its copy overshoots for
a few microseconds while the tap comes up (doc/failures.md). xswconvpark parks the flat loop.

At typical in full mode the reference draws about 0.8 uA (its IB/8 tail, the gain branch and the
source) besides the 1.2 uA copy into the diode, and the flat loop no longer feeds the diode.
The quiescent bench at typical on the schematic reads 57.17 uA in full mode and 6.809 uA in eco
mode, where the review's operating point of 3241d9c gave 58.43 and 6.797 uA (design review,
Revision 4). With the drawn cells extracted the CI run of dc2e3a5 reads 57.3 and 6.81 uA. That
leaves more than the 1.4 and 1.0 uA that the current limit and the trim need.

| Row | Bench | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| cap reference margin (deg) | cap_loop | 75.5 | 80.8 | 75.0 | 73.9 | 63.6 |
| flat reference margin (deg) | limit_loop | 61.9 | 68.7 | 56.0 | 66.1 | 53.3 |

Both from the CI run of dc2e3a5, full mode. In eco mode cref_gate sits within 0.001 mV of vin
and conv_gate within 0.6 mV.

The rows on the cap sit where it binds: its mean less 3 sigma at least 36 uA at slow_hot
(undershoot_10p needs it nominally; with mismatch that step still exceeds 350 mV on some
samples), at most 58 uA at fast_hot (ea_knee_soft_down and ea_knee_soft_up stay at 50 %), its
mean plus 3 sigma at most the sweep's edge at slow_cold (24.4 / 25.1 uA), and a 3 sigma spread
within 10 % at slow_hot and slow_cold, each over 30 mismatch samples.
