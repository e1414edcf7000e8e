# TUMRA datasheet

TUMRA is an output-capacitorless low-dropout regulator for IHP SG13G2. It steps a 1.6 to 2.5 V
rail down to 1.2 V for a noisy analog or RF domain and needs only the 10 to 100 pF that the
domain already has on its supply. The static eco pin trades load range for quiescent current:
eco mode serves up to 3 mA at about 7 uA of quiescent current, and full mode serves up to 30 mA
at about 59 uA. The error amplifier is a class-AB current-mode transconductance amplifier with
triode-MOS local common-mode feedback, so its output current grows super-linearly with the error.
It idles at a few microamps and still slews the pass gate at its 40 to 45 uA cap within a few
nanoseconds. The loop runs at unity gain and has no compensation capacitor. A reservoir on the
buffered reference (68 pF in full mode, 4.4 pF in eco) holds the amplifier's reference input
while it draws its step current, and gives the output a soft start.

## Block diagram

```
            ┌───────┐ nb_ref ┌─────────┐ vrb  ┌──────────┐ gate ┌───────┐
  eco ─────►│ bias  ├───────►│ refbuf  ├─────►│ ea       ├─────►│ pass  ├──┬──► vout
            │       ├─┐      │ + resv. │      │ (LCMFB)  │      └───┬───┘  │
            └───────┘ │      └────▲────┘      └────▲─────┘        vin   ┌─┴─┐
                      │ nb_ea,    │ vref           │ vfb                │bleed
                      └ pb_ea ────┼───────────────►┘◄──────────────────┤   │
                                  │                                    └─┬─┘
                                 vref                                    vss
```

Both drawn cells (tumra_bias, tumra_ea) are laid out from the kit's PCells. Their layouts are in
`doc/layout_tumra_bias.png` and `doc/layout_tumra_ea.png`.

## Pins

| Pin | Type | Level | Function |
|---|---|---|---|
| vin | supply | 1.6 to 2.5 V | input rail, also the bias supply |
| vss | ground | 0 V | ground and substrate |
| vref | analog input | 1.2 V | reference, gate load only |
| eco | digital input, static | 0 or vin | high selects eco mode |
| vout | analog output | 1.2 V | regulated output |

## Operating conditions

| Condition | Min | Max | Unit |
|---|---|---|---|
| Input voltage | 1.6 | 2.5 | V |
| Input voltage for the low-line figure | 1.5 | | V |
| Junction temperature | -40 | 125 | C |
| Load current, full mode | 0 | 30 | mA |
| Load current, eco mode | 0 | 3 | mA |
| Load capacitance | 10 | 100 | pF |
| Load edge | 1 | | us |

## Electrical characteristics

CHARACTERISTICS

Min and max are taken over the five corners of process, supply and temperature (typical: tt,
1.8 V, 27 C; slow_cold and slow_hot: ss, 1.6 V, wcs passives, -40 and 125 C; fast_cold and
fast_hot: ff, 2.5 V, bcs passives, -40 and 125 C) and over each row's conditions (mode, 10 or
100 pF, load). Typ is the typical corner. Quiescent current is specified at typical only.
Transistor figures simulate tumra_ea and tumra_bias as extracted from their layouts
(capacitance only) and the other blocks as schematics with junction areas and estimated wire
loads. Model figures come from the Python model in `model/`, whose parameters are block
simulations at the same corner. The noise figures are estimates from .noise on each block,
shaped by the model's small-signal network. Correlation between pins of one block is not
modelled.

## Typical curves

The plots are made by `make plots` (generator `doc/plots.py`) at the typical corner.

PLOTS

## The model

The model reads like the loop's equations. Three nodes (gate, vout and the amplifier's reference
input vrb) carry the pass device's Cgs, Cgd and Cds as functions of the gate level, the load and
wire capacitance, the amplifier's output capacitance and the reservoir. The amplifier's output
current, its vfb pin current (which includes the shunt) and its vrb pin current are DC tables
against error and gate level, followed by a first-order lag of the pull-down or pull-up time
constant, read from a 150 mV error step on the extracted amplifier. The pass device's current is
a DC table against gate and output, the bleed and the buffer's output current are DC curves.
The same blocks' AC admittances at the full-load operating point give the loop gain, PSRR and
the noise transfer, and their .noise runs give the noise currents at their pins.

The command bench `model` in `signoff/tumra.toml` runs all of this at each corner, then runs the
load-step bench itself for the same edge, and prints both undershoots and their difference as a
magnitude. The specification's limit of 20 % binds at typical.

MODELTABLE

## Known limits

LIMITS
