# TUMRA

TUMRA is an output-capacitorless low-dropout regulator for IHP SG13G2. It takes a 1.6 to 2.5 V
rail down to 1.2 V for a noisy analog or RF domain, with only 10 to 100 pF on its output, from
-40 to 125 C. A static pin selects eco mode (loads up to 3 mA, a few uA of quiescent current)
or full mode (loads up to 30 mA). The error amplifier is a class-AB current-mode
transconductance amplifier whose triode-MOS local common-mode feedback makes its output
current grow super-linearly with the input error, so it idles at a small tail current yet
slews the pass gate hard both ways. The loop runs at unity gain with no compensation
capacitor. A reservoir capacitor on the buffered reference (vrb) holds the amplifier's
reference input while it draws its step current, and gives the start-up a soft reference.

```
  vin ──┬──────────────┬──────────────────┬────────────────┐
        │              │                  │                │
   ┌────┴────┐   ┌─────┴─────┐    ┌───────┴───────┐   ┌────┴─────┐
eco│ bias    │nb │ refbuf    │vrb │ ea  (CTA,     │gate│ pass    │
──►│ beta-   ├──►│ 5T OTA,   ├─┬─►│ LCMFB, class  ├───►│ hv PMOS ├──┬──► vout
   │ multipl.│   │ unity gain│ │  │ AB, limiters) │    └─────────┘  │
   │ mode    ├──────────────┐│ │  │        vfb ◄──┼─────────────────┤
   └─────────┘ nb_ea pb_ea  ││ │  └───────────────┘              ┌───┴───┐
  vref (1.2 V) ──► refbuf   ││ │reservoir                        │ bleed │ rhigh
            mode_full ──────┘│ ┴ 4.4 pF, + 64 pF cmim in full    └───┬───┘
                             │ ┬                                     │
  vss ───────────────────────┴─┴─────────────────────────────────────┘
```

Every device is sg13_hv (any node may see the full rail) or one of the kit's rhigh, rppd and
cmim. All blocks are hand-written SPICE. tumra_ea and tumra_bias are drawn from the kit's
PCells by short KLayout scripts (`layout/`). Every row of the regulator simulates tumra_bias's
extracted netlist (capacitance only). tumra_ea's extracted netlist is judged in its own
configuration (`signoff/tumra_ea.toml`), while the regulator's rows still simulate its
schematic, because the extracted amplifier stalls the slow_cold function bench (open, see
`signoff/pending`). tumra_refbuf, tumra_pass and tumra_bleed are simulated as schematics with
junction areas, and the nets between blocks carry estimated wire loads.

## Results

Figures from `signoff run signoff/tumra.toml` (the run that `make check` makes) on
2026-12-24, every block simulated as a schematic with estimated wire loads. No figure comes
from an extracted layout or from the model yet. The verdict is SIGNOFF OPEN: every row that
is not met stands in `signoff/pending` with its reason. Worst is over the five locked corners
(typical; slow_cold and slow_hot at ss, 1.6 V, wcs passives; fast_cold and fast_hot at ff,
2.5 V, bcs passives) and over the row's conditions.

| Row | Limit | Typical | Worst (where) | Status |
|---|---|---|---|---|
| function_typical | at most 40 mV | 3.1 mV | 3.1 mV (typical) | met |
| function | at most 40 mV | 3.1 mV | 5.9 mV (slow_hot) | met |
| undershoot | at most 350 mV | 1130 mV | 1161 mV (slow_hot) | pending |
| undershoot_eco (stretch) | at most 300 mV | 1137 mV | 1174 mV (slow_hot) | missed, stretch |
| phase_margin | at least 45 deg | 61.1 deg | 57.5 deg (fast_cold, full, 100 pF) | met |
| refbuf_phase_margin | at least 60 deg | 124.4 deg | 123.1 deg (slow_cold, eco) | met |
| low_line | at most 1 % | 0.30 % | 0.40 % (fast_hot) | met |
| line_step | at most 100 mV | 316 mV | 316 mV (typical, 10 pF) | pending |
| dc_error_high (mean + 3 sigma, 30 samples) | at most 40 mV | 19.9 mV | 24.2 mV (fast_cold, full) | met |
| dc_error_low (mean - 3 sigma, 30 samples) | at least -40 mV | -23.0 mV | -25.4 mV (slow_hot, full) | met |
| startup_settle | at most 50 us | 29.5 us | 34.7 us (slow_cold, eco, 100 pF) | met |
| startup_peak | at most 1.32 V | 1.339 V | 1.397 V (slow_cold, full, 10 pF) | pending |
| bias_startup | at most 20 us | 11.0 us | 11.7 us (slow_cold, eco) | met |
| quiescent_eco | at most 8 uA | 5.12 uA | typical only | met |
| quiescent_full | at most 60 uA | 28.1 uA | typical only | met |
| model_agreement | at most 20 % | not built | | pending |
| psrr_10k (stretch) | at least 40 dB | not built | | pending |
| ea_area, bias_area (stretch) | reported | not drawn | | pending |
| release_overshoot (project) | at most 350 mV | 224 mV | 287 mV (slow_hot, eco, 10 pF) | met |
| bleed_margin (project) | at least 1.2 | 20565 | 19.0 (fast_hot) | met |

Other figures of the same run: the pass device leaks 0.28 uA at fast_hot with 1.3 V across it,
against 5.3 uA of bleed. At ff, 125 C with wcs rhigh (`make crossings`, outside CI) it leaks
0.28 uA against 3.2 uA of bleed. The reference buffer's idle output current at typical is
-61 nA in full mode (1.0 % of its 6 uA design tail) and 1.5 nA in eco (0.4 % of 0.4 uA).

## Blocks

| Cell | File | Ports | Function |
|---|---|---|---|
| tumra_bias | spice/tumra_bias.spice | vin vss eco nb_ref nb_ea pb_ea mode_eco mode_full | Weak-inversion beta multiplier with rhigh and a start-up leg, mode-switched mirror legs (IB 0.1 uA eco, 1.5 uA full at typical), two inverters buffering eco (drawn, `layout/tumra_bias.py`) |
| tumra_refbuf | spice/tumra_refbuf.spice | vin vss vref fb_ref nb_ref mode_full vrb | 5T OTA in unity gain, tail 4 IB (6 IB in full mode), idles with no DC output current; reservoir at vrb of 4.4 pF hv NMOS gate plus 64 pF cmim switched in by mode_full |
| tumra_ea | spice/tumra_ea.spice | vin vss vrb vfb nb_ea pb_ea mode_eco mode_full gate | CTA with triode-MOS LCMFB and source inputs, a cmim carrying vfb onto M4's gate, a 25 uA shunt at vfb with its own level shifter, series limiters on both output devices referenced to vrb across rppd (drawn, `layout/tumra_ea.py`) |
| tumra_pass | spice/tumra_pass.spice | vin gate vout | sg13_hv_pmos 3.6 mm / 0.45 um in 360 fingers |
| tumra_bleed | spice/tumra_bleed.spice | vout vss | rhigh, 3.2 uA at 1.2 V typical |
| tumra_core | spice/tumra.spice | vin vss vref eco vout vfb vrb vrb_ea fb_ref vin_bias | The five blocks and the wire loads between them, with both loops and the bias supply brought out for benches |
| tumra | spice/tumra.spice | vin vss vref eco vout | tumra_core with its loops closed |

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| vin | supply | 1.6 to 2.5 V (1.5 V for the low-line row) | input rail |
| vss | ground | 0 V | ground and substrate |
| vref | input | 1.2 V | reference from the SoC, gate load only |
| eco | input | 0 or vin, static | high selects eco mode |
| vout | output | 1.2 V, 0 to 30 mA (eco 3 mA) | regulated output, 10 to 100 pF |

## Tools and set-up

The project needs:

- `signoff`, the sign-off command installed on the machine. It judges every row of the
  specification at every corner. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
  means that everything that failed is on the pending list, `signoff/pending`.
- ngspice 45 with OSDI, and the IHP SG13G2 kit under `PDK_ROOT`.
- Python 3 with venv. `make` builds `build/venv` with pytest, and with the klayout package
  of the same version as the kit's KLayout for the rule tests. The measurement code itself
  uses only the standard library.
- KLayout's Python module in `$PYTHON_EXE` (default /opt/eda/bin/python3), which places the
  kit's PCells in the layout scripts and runs our rule script.

Two commands do all the set-up:

- `make sim` runs the function bench at the typical corner.
- `make check` is the test command that CI runs (`.ci/run` installs what is missing and calls
  it). It runs the measurement and rule tests, builds the layouts and runs the rule script on
  them, then `signoff run` whole on each configuration in `signoff/` (tumra.toml for every row
  of the specification, tumra_ea.toml and tumra_bias.toml for the drawn cells' DRC, LVS and
  block rows), then prints `signoff/pending`.

`make layout` writes the drawn cells' GDS to `build/layout/` (never committed), `make rules`
measures LU.b and the wide-metal spacing rules on them, and `make pictures` redraws the PNGs in
`doc/`. There is no clocked logic in TUMRA. The mode inverters are transistors inside
tumra_bias, so there is no RTL and no digital flow.

`make crossings` runs block benches at crossings of the specification's ranges (slow and cold
at 1.5 V, fast and hot at low supply, transistors against passives) outside CI and writes
`runs/crossings.txt`.

## Benches

Plain ngspice decks in `benches/`, one per bench named in the configurations of `signoff/`. Each
feeds vin through 0.1 ohm, vref through 10 kohm and eco through 1 kohm. Loads are current
sinks with 1 us edges and 0.1 V of compliance (exact above 0.3 V), so that a collapsed output
stops drawing as a real load would. Each deck writes a raw file of the nodes it measures, and
`python3 -m measure BENCH` (in `measure/`) prints the figures. The measurement code has short
tests in `tests/` on decks with known answers in `tests/cases/`.

| Bench | Prints | Method |
|---|---|---|
| function | error_mv, refbuf_idle_na_*, refbuf_idle_pct_* | transient, both modes, largest error on the last 10 us of three load plateaus each |
| loadstep | undershoot_mv, rise_mv, ripple_mv, vrb_sag_mv | 0 to 30 mA (eco 3 mA) at 100 us and back at 200 us, 1 us edges; rise above the level before each edge, peak-to-peak in the last 10 us before each edge and before the end |
| stability | pm_deg | Middlebrook double injection at vfb on tumra_core, worst over 13 (eco) or 16 (full) loads from bleed-only up, 3 a decade |
| refbuf_loop | pm_deg | the same at fb_ref, at no load, a tenth of full load and full load |
| lowline | shift_pct (a magnitude) | 30 mA, full mode, vin 2.0 V then 1.5 V |
| linestep | deviation_mv | 30 mA, full mode, vin 1.6 to 2.5 V and back with 1 us edges |
| dcerror | high_mv, low_mv | DC load sweep from the operating point, 31 points, with a 100 us transient fallback where Newton's method fails |
| startup | settle_us, peak_v | 10 us vin ramp with vref already at 1.2 V, no load |
| bias_startup | settle_us | bias supply current within 5 % of its settled value, 10 us ramp |
| quiescent | eco_ua, full_ua | input current with no load, mean over 250 to 300 us of a transient |
| leakage | leak_ua, bleed_ua, bleed_ratio | pass device off with 1.3 V across it, bleed at 1.2 V |
| reservoir_switch | switch_kohm | on resistance of the reservoir's switch in full mode, 10 uA into the switched plate, operating point |
| ea_step | lag_down_ns, lag_up_ns, cap_down_ua, cap_up_ua, i100/i150 (uA and % of cap), ramp lags | tumra_ea with the bias and the buffer, gate held by a source, vfb at vrb minus an error stepped in 1 ns to 100, 150 and 400 mV and ramped at 30 mV/ns, both ways; lag from 100 mV of error to 63 % of the settled output current |
| ea_alone | as ea_step | the same with the undrawn buffer replaced by its reservoir fed through 10 kohm, for the amplifier's own configuration |
| bias_alone | settle_us | tumra_bias alone with its consumers, sink current within 5 % from a 10 us ramp |

## Documents

- `doc/design_review.rst`: the design review's cases, fixes and the benches that cover them.
- `doc/failures.md`: design failures met, with cause and fix.
- `doc/amplifier_notes.md`: the error amplifier's idle point, stability bound and step behaviour.
- `doc/layout_tumra_ea.png`, `doc/layout_tumra_bias.png`: the drawn cells.
