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
  ways. Events start at 40 us, 4 us apart, and hold for 30 ns, since the pass gate moves 0.2 to
  0.35 V in that time.
- Each current is the change from its idle value (60 to 10 ns before the event) to its mean
  from 15 to 25 ns after the event starts. The lag runs from the moment the error passes
  100 mV on the 150 mV step to the moment the current has made 63 % of that change.
- The error is read as v(vrb) - v(vfb). If its mean from 5 ns after the edge to 25 ns misses
  the intended level by more than 5 %, the bench fails. In these runs it stayed within 3.8 %.

ea_step, full mode, signoff sim at commit 1a32896 (run folders build/signoff/eabench for
typical and build/signoff/eabench_CORNER for the others, amplifier and bias extracted):

| Full mode | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| lag, pull-down / pull-up (ns) | 2.05 / 2.50 | 1.78 / 2.13 | 3.33 / 3.89 | 1.06 / 1.66 | 1.86 / 2.83 |
| lag on the ramp, down / up (ns) | 2.31 / 2.56 | 2.00 / 2.21 | 3.52 / 3.95 | 1.32 / 1.65 | 2.26 / 2.79 |
| pull-down at 100 / 150 / 400 mV (uA) | 15.8 / 38.4 / 44.3 | 25.2 / 38.5 / 38.8 | 6.2 / 22.0 / 39.5 | 32.6 / 46.7 / 49.5 | 11.0 / 29.5 / 50.0 |
| pull-up at 100 / 150 / 400 mV (uA) | 23.2 / 40.1 / 44.6 | 38.3 / 38.0 / 39.5 | 12.5 / 32.2 / 40.1 | 34.8 / 45.6 / 50.3 | 14.2 / 34.6 / 50.3 |
| share of the cap at 100 mV, down / up (%) | 35.8 / 52.0 | 64.9 / 97.0 | 15.7 / 31.2 | 65.9 / 69.2 | 22.0 / 28.3 |
| share of the cap at 150 mV, down / up (%) | 86.8 / 89.8 | 99.2 / 96.0 | 55.6 / 80.3 | 94.3 / 90.6 | 58.9 / 68.7 |
| largest gate travel (mV) | 309 | 300 | 248 | 351 | 250 |

ea_alone, full mode, signoff sim at commit 1a32896 (build/signoff/eabench_alone and
build/signoff/eabench_alone_CORNER, amplifier and bias extracted):

| Full mode | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| lag, pull-down / pull-up (ns) | 2.02 / 2.50 | 1.70 / 2.14 | 3.24 / 3.90 | 1.06 / 1.64 | 1.86 / 2.77 |
| cap, pull-down / pull-up (uA) | 44.3 / 44.7 | 38.9 / 39.6 | 39.7 / 40.2 | 49.5 / 50.1 | 50.0 / 50.2 |
| share of the cap at 100 mV, down / up (%) | 36.9 / 51.6 | 67.7 / 96.9 | 16.7 / 30.4 | 64.7 / 70.7 | 21.4 / 29.6 |
| share of the cap at 150 mV, down / up (%) | 87.7 / 89.8 | 99.2 / 96.0 | 58.2 / 79.7 | 94.2 / 90.9 | 58.6 / 70.1 |

Against these rows the amplifier misses its lag at slow_hot, the 40 to 45 uA cap window at the
slow and fast corners, and the 90 % sharp-knee limit on the pull-up at slow_cold. signoff/pending
lists each miss.

The caps read 1 to 3 uA higher than on the earlier bench, which held the gate with a source and
read the current from 30 to 60 ns (41.7 / 43.1 uA at typical in the CI run of aa981a6). The
limiter's current is still falling in the first tens of nanoseconds, and the later window cannot
be kept with a real gate that moves 0.25 to 0.35 V in 25 ns. Eco mode is not run on these
benches, since their rows are full-mode only.

## Output-current cap

A small loop holds vrb across 600 kohm of rppd. An NMOS pair senses vrb with its gate through a
1 us filter (rhigh and cmim), so the reference buffer, which idles at no output current, never
supplies it, and vrb's sag in a step does not move the cap. A PMOS copy of the 2 uA feeds the
limit diode. In eco mode the resistor is switched out and two pb_ea units feed the diode.

rppd moves -10 % (wcs) to +10 % (bcs) over the corners, which is wider than the 40 to 45 uA
window, so the slow corners sit below it and the fast corners above it (tables above).
