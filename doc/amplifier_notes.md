# Error amplifier

The error amplifier (tumra_ea) is the class-AB current-mode transconductance amplifier of the
reference paper on output-capacitorless LDOs (Section II, Fig. 2), with source inputs. M2 and
M3 are level-shift diodes from vrb and vfb. When vfb falls below vrb, M4 turns on and M1 off;
when it rises, the reverse. The difference of their currents flows through the local
common-mode feedback resistors (the triode devices MR1 and MR2 with rhigh in parallel), which
turn it into a large swing at up and down. M8 pulls the gate down, and M5 pulls it up through
the M9/M10 mirror. A series limiter on each output device caps the output current.

## Idle point

| Quantity | Full mode | Eco mode |
|---|---|---|
| IB (nb_ea unit) | 1.5 uA | 0.1 uA |
| Output devices at idle (1:6 of M6/M7) | 250 nA | 17 nA |
| LCMFB resistance, up / down side | rhigh 17 / 34 kohm in parallel with the triode devices | triode devices with 1 Mohm bounds |
| Shunt at vfb (17 times its own diode) | about 27 uA | about 1.7 uA |
| Output-current cap | vrb over 600 kohm rppd, times 21 (up) and 22 (down) | two pb_ea units, times 21 and 22, with a 156 kohm shared source resistor |

The up side of the full-mode resistance is half the down side. M1's source sits above its well
when vfb rises, and the smaller resistor offsets that forward body bias. No current flows in the
resistors at balance, so the asymmetry leaves no idle offset.

## Stability bound

The loop has two nodes, the gate (Cg) and vout (Cout, Go), coupled by the pass device's Cgd and
gmp. It keeps 45 degrees of phase margin while

    Gm gmp Cg Cout <= (Go Cg + gmp Cgd)^2

At the worst load, where gmp Cgd equals Go Cg, this becomes Gm <= 4 Go Cgd / Cout. The figures
below are hand estimates at typical, with Cg 3.6 pF and Cgd 0.6 pF. Go is the shunt's
transconductance (its current over n UT), and gmp at bleed-only load comes from the shunt's
current plus the bleed's.

| Mode | Go | gmp, bleed only | Bound, bleed only, 100 / 10 pF | Bound, worst load, 100 / 10 pF |
|---|---|---|---|---|
| full | 0.7 mS | 0.8 mS | 31 / 310 uS | 17 / 170 uS |
| eco | 50 uS | 0.15 mS | 1.4 / 14 uS | 1.2 / 12 uS |

The idle Gm is about 12 uS in full mode and 1.4 uS in eco mode by the same hand estimate
(output idle current times R IB over (n UT)^2, summed over both halves), so the 100 pF cases
sit near the bound. The measured margins and the step figures below come from the CI run of
commit 43cb971 (amplifier schematic, bias extracted, worst over the load sweep).

The cmim from vfb to shift_fb carries a falling vfb onto M4's gate, which M3 alone leaves to its
IB sink. It bypasses a level shifter, so the margin was also run with it removed, to check that
the capacitor is not what holds the loop stable. On a copy, before the bias block changed,
typical gave 62.1 deg and fast_cold 51.1 deg without it, against 62.1 and 51.2 deg with it
(full mode, 100 pF). It is now 1.9 pF, against the drawn wiring on shift_fb, and the drawn
amplifier gives 45.9 deg at fast_cold without it against 46.3 deg with it (signoff sim of the
stability bench, full mode, 100 pF).

| Phase margin (deg) | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| full, 10 pF | 82.2 | 83.4 | 82.5 | 78.6 | 80.0 |
| full, 100 pF | 59.2 | 63.3 | 61.2 | 48.5 | 53.1 |
| eco, 10 pF | 86.0 | 86.3 | 85.3 | 86.3 | 85.4 |
| eco, 100 pF | 77.4 | 78.8 | 77.8 | 74.4 | 76.1 |

## Step behaviour

The amplifier's own testbench (benches/ea_step.sp) runs tumra_ea with the real bias and
reference buffer, so vrb comes through the reservoir. vfb follows vrb minus a driven error, so
the error holds while M4 pulls vrb down, and the gate is held near its idle level (vdd - 0.6 V)
by a voltage source. The error steps to 100, 150 and 400 mV in 1 ns and ramps to 150 mV at
30 mV/ns, in both directions. Each figure is the change of the output current from its idle
value, averaged from 30 to 60 ns after the event starts. The lag runs from the moment the error
passes 100 mV on the 150 mV step to the moment the output current has made 63 % of that change.

| Full mode | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| lag, pull-down (ns) | 2.10 | 1.71 | 3.56 | 1.15 | 2.31 |
| lag, pull-up (ns) | 2.42 | 2.10 | 3.77 | 1.61 | 2.71 |
| lag on the 30 mV/ns ramp, down / up (ns) | 2.31 / 2.46 | 1.88 / 2.12 | 3.69 / 3.77 | 1.35 / 1.60 | 2.59 / 2.74 |
| pull-down at 100 / 150 mV (uA) | 18.3 / 38.6 | 26.6 / 36.0 | 7.7 / 25.1 | 34.1 / 45.3 | 12.6 / 33.1 |
| pull-up at 100 / 150 mV (uA) | 23.6 / 38.9 | 35.5 / 35.9 | 12.5 / 32.1 | 36.1 / 44.2 | 16.6 / 37.5 |
| cap, pull-down / pull-up (uA) | 41.4 / 42.3 | 36.4 / 37.5 | 37.2 / 38.1 | 46.5 / 47.6 | 46.9 / 47.5 |

The extracted amplifier (ea_alone in its own configuration) is slower: 2.86 / 2.71 ns at
typical and 5.02 / 4.28 ns at slow_hot, with caps of 37.7 / 39.0 uA at slow_hot.

The knee (three quarters of the cap) sits near 130 mV (down) and 120 mV (up) at typical, about
100 mV at slow_cold and 140 to 160 mV at slow_hot. In eco mode at typical the caps are 1.0 and
1.1 uA and the lags 7 and 11 ns.

## Output-current cap

A small loop holds vrb across 600 kohm of rppd. An NMOS pair senses vrb with its gate through a
1 us filter (rhigh and cmim), so the reference buffer, which idles at no output current, never
supplies it, and vrb's sag in a step does not move the cap. A PMOS copy of the 2 uA feeds the
limit diode. In eco mode the resistor is switched out and two pb_ea units feed the diode.

rppd moves -10 % (wcs) to +10 % (bcs) over the corners, which is wider than the 40 to 45 uA
window, so the slow corners sit below it and the fast corners above it (results below).
