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

ea_step, full mode, CI run of 69d7e4b (amplifier and bias extracted, pass device at 0.4 um):

| Full mode | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| lag, pull-down / pull-up (ns) | 2.05 / 2.50 | 1.78 / 2.13 | 3.33 / 3.89 | 1.06 / 1.65 | 1.86 / 2.83 |
| lag on the ramp, down / up (ns) | 2.31 / 2.55 | 2.00 / 2.21 | 3.52 / 3.94 | 1.32 / 1.65 | 2.26 / 2.79 |
| pull-down at 100 / 150 / 400 mV (uA) | 15.8 / 38.4 / 44.2 | 25.2 / 38.4 / 38.8 | 6.2 / 22.0 / 39.5 | 32.6 / 46.6 / 49.5 | 11.0 / 29.4 / 50.0 |
| pull-up at 100 / 150 / 400 mV (uA) | 23.1 / 39.6 / 43.9 | 37.9 / 37.4 / 38.9 | 12.5 / 32.0 / 39.6 | 34.6 / 45.0 / 49.5 | 14.2 / 34.4 / 49.6 |
| share of the cap at 100 mV, down / up (%) | 35.8 / 52.7 | 64.9 / 97.5 | 15.7 / 31.6 | 65.8 / 69.8 | 21.9 / 28.6 |
| share of the cap at 150 mV, down / up (%) | 86.8 / 90.2 | 99.0 / 96.3 | 55.6 / 80.8 | 94.2 / 90.9 | 58.9 / 69.2 |
| largest gate travel (mV) | 331 | 323 | 271 | 372 | 270 |

ea_alone, full mode, CI run of 69d7e4b (amplifier and bias extracted):

| Full mode | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| lag, pull-down / pull-up (ns) | 2.02 / 2.49 | 1.70 / 2.14 | 3.24 / 3.88 | 1.06 / 1.63 | 1.86 / 2.77 |
| cap, pull-down / pull-up (uA) | 44.3 / 44.0 | 38.9 / 38.9 | 39.6 / 39.6 | 49.5 / 49.4 | 50.0 / 49.5 |
| share of the cap at 100 mV, down / up (%) | 36.9 / 52.2 | 67.7 / 97.4 | 16.7 / 30.8 | 64.6 / 71.3 | 21.4 / 29.9 |
| share of the cap at 150 mV, down / up (%) | 87.6 / 90.1 | 99.1 / 96.3 | 58.3 / 80.2 | 94.1 / 91.2 | 58.6 / 70.6 |

Against these rows the amplifier misses its lag at slow_hot, the 40 to 45 uA cap window at the
slow and fast corners, and the 90 % sharp-knee limit on the pull-up at slow_cold. signoff/pending
lists each miss.

The caps read 1 to 3 uA higher than on the earlier bench, which held the gate with a source and
read the current from 30 to 60 ns (41.7 / 43.1 uA at typical in the CI run of aa981a6). The
limiter's current is still falling in the first tens of nanoseconds, and the later window cannot
be kept with a real gate that moves 0.27 to 0.37 V in 25 ns. Eco mode is not run on these
benches, since their rows are full-mode only.

## Output-current cap

A small loop holds vrb across 600 kohm of rppd. An NMOS pair senses vrb with its gate through a
1 us filter (rhigh and cmim), so the reference buffer, which idles at no output current, never
supplies it, and vrb's sag in a step does not move the cap. A PMOS copy of the 2 uA feeds the
limit diode. In eco mode the resistor is switched out and two pb_ea units feed the diode.

The loop is compensated by a Miller capacitor across the source device, with 100 kohm of rppd
in series. The source device's 1/gm is 11 to 25 kohm over the corners, so the capacitor's zero
stays in the left half plane even at fast_hot, where the pair's tail follows IB up 2.5 times.
In eco mode xswconvpark holds conv_gate at vin, so the loop is parked with its copy device off.
limit_loop gives 65.7 deg (fast_hot) to 86.6 deg (slow_cold) in full mode, and conv_gate sits
0.10 to 0.47 mV below vin in eco mode (CI run of 69d7e4b).

rppd moves -10 % (wcs) to +10 % (bcs) over the corners, which is wider than the 40 to 45 uA
window, so the slow corners sit below it and the fast corners above it (tables above).
