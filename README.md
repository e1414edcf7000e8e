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
PCells by short KLayout scripts (`layout/`). Every row of the regulator simulates the extracted
netlists (capacitance only) of both drawn cells, and each drawn cell also has its own
configuration (`signoff/tumra_bias.toml`, `signoff/tumra_ea.toml`). tumra_refbuf, tumra_pass and tumra_bleed are simulated as schematics with
junction areas, and the nets between blocks carry estimated wire loads. A Python model of the
loop (`model/`), built from block simulations at each corner, gives PSRR, noise and load-step
families and is compared with the transistors on the full-mode undershoot. The datasheet is
`doc/datasheet.md`.

## Results

Figures from the CI run (`bash .ci/run` on a clean clone with an empty HOME, CI=true) of commit
69d7e4b on 2026-12-25. It exited 0 after 1412 s on 8 cores. tumra.toml ended SIGNOFF OPEN,
tumra_bias.toml SIGNOFF PASS and tumra_ea.toml SIGNOFF OPEN. Both drawn cells are simulated
extracted, the other blocks as schematics with estimated wire loads. Every row that is not met
stands in `signoff/pending`. Corners are the five locked ones, and each figure is the worst over
the row's conditions at that corner. The model's figures from the same run, and its families
from `make plots`, are in `doc/datasheet.md`.

| Row | Limit | typical | slow_cold | slow_hot | fast_cold | fast_hot | Status |
|---|---|---|---|---|---|---|---|
| function_typical, function | at most 40 mV | 11.3 | 12.4 | 16.6 | 6.7 | 7.0 | met |
| undershoot (full, 100 pF) | at most 350 mV | 189 | 257 | 267 | 137 | 205 | met |
| undershoot_eco (stretch) | at most 300 mV | 856 | 963 | 1080 | 592 | 618 | missed |
| phase_margin | at least 45 deg | 57.7 | 61.0 | 60.9 | 46.0 | 52.9 | met |
| refbuf_phase_margin | at least 60 deg | 90.3 | 90.4 | 90.8 | 90.0 | 90.2 | met |
| low_line | at most 1 % | 0.37 | 0.04 | 0.45 | 0.37 | 0.52 | met |
| line_step | at most 100 mV | 58.7 | 55.9 | 71.8 | 47.8 | 59.1 | met |
| dc_error_high (mean + 3 sigma, 30 samples) | at most 40 mV | 20.3 | 21.3 | 16.6 | 24.3 | 22.6 | met |
| dc_error_low (mean - 3 sigma, 30 samples) | at least -40 mV | -31.1 | -32.1 | -35.6 | -24.9 | -26.9 | met |
| startup_settle | at most 50 us | 22.3 | 43.1 | 26.4 | 14.4 | 10.0 | met |
| startup_peak | at most 1.32 V | 1.214 | 1.202 | 1.206 | 1.214 | 1.222 | met |
| bias_startup | at most 20 us | 15.3 | 18.0 | 16.8 | 12.6 | 11.6 | met |
| quiescent_eco | at most 8 uA | 6.80 | | | | | met |
| quiescent_full | at most 60 uA | 58.6 | | | | | met |
| model_agreement (model, full undershoot against the transistors) | at most 20 % at typical | 7.1 | | | | | met |
| psrr_10k (stretch, model, full mode, 30 mA) | at least 40 dB | 38.9 | 32.6 | 32.8 | 43.3 | 43.2 | missed at three corners |
| undershoot_10p (project, full, 10 pF) | at most 350 mV | 237 | 237 | 337 | 167 | 227 | met |
| step_rise, step_rise_10p (project) | at most 350 mV | 160 | 182 | 195 | 122 | 140 | met |
| step_ripple, step_ripple_10p (project) | at most 24 mV | 0.001 | 0.126 | 0.019 | 0.000 | 0.000 | met |
| plateau_ripple (project, 1 us edges, 6, 10 and 14 mA, 47 and 100 pF) | at most 24 mV | 0.000 | 341.8 | 0.000 | 0.000 | 0.000 | missed at slow_cold |
| plateau_mean (project) | -40 to 40 mV | -7.7 | -123.9 | -12.1 | 6.7 | 6.8 | missed at slow_cold |
| plateau_ripple_fast (project, 30 mA/us, 3 and 10 mA, 47 and 100 pF) | at most 24 mV | 0.000 | 352.1 | 0.000 | 0.000 | 0.000 | missed at slow_cold |
| plateau_mean_fast (project) | -40 to 40 mV | -6.5 | -122.2 | -10.7 | 6.7 | 6.8 | missed at slow_cold |
| plateau_ripple_eco (project, 1 mA, 100 pF) | at most 24 mV | 6.8 | 10.9 | 35.6 | 3.7 | 1.6 | missed at slow_hot |
| plateau_mean_eco (project) | -40 to 40 mV | -3.8 | -4.3 | -10.3 | 4.1 | -2.5 | met |
| limit_ref_phase_margin (project, full) | at least 45 deg | 80.2 | 86.6 | 76.4 | 81.1 | 65.7 | met |
| limit_ref_parked (project, eco, conv_gate below vin) | at most 50 mV | 0.24 | 0.14 | 0.10 | 0.12 | 0.47 | met |
| replica_phase_margin (project, both modes) | at least 45 deg | 86.0 | 88.1 | 86.5 | 84.6 | 84.6 | met |
| reservoir_switch (project) | at most 1.2 kohm | 0.087 | 0.087 | 0.161 | 0.044 | 0.081 | met |
| ea_lag_down (project) | at most 3 ns | 2.05 | 1.78 | 3.33 | 1.06 | 1.87 | missed at slow_hot |
| ea_lag_up (project) | at most 3 ns | 2.50 | 2.13 | 3.89 | 1.65 | 2.83 | missed at slow_hot |
| ea_cap_down (project) | 40 to 45 uA | 44.2 | 38.8 | 39.5 | 49.5 | 50.0 | missed at four corners |
| ea_cap_up (project) | 40 to 45 uA | 43.9 | 38.9 | 39.6 | 49.5 | 49.6 | missed at four corners |
| ea_knee_sharp_up (project, i100 share of cap) | at most 90 % | 52.7 | 97.5 | 31.6 | 69.8 | 28.6 | missed at slow_cold |
| ea_knee_sharp_down, ea_knee_soft (project) | at most 90 %, at least 50 % | | | | | | met |

On the plateaus at slow_cold vout limit-cycles for as long as the load stays and settles after
the release. The eco miss at slow_hot is a slow recovery after the release, not a limit cycle.
doc/failures.md gives the causes and the four attempts at the limit cycle. Against the CI run of
7cbe78d, the pass device at L = 0.4 um brought undershoot_10p at slow_hot from 379 to 337 mV
and the full-mode undershoot there from 294 to 267 mV, while the slow_cold plateau ripple grew
by 1 to 12 mV (doc/failures.md).

`make plateau-grid` ran the wider grid (300 cases) at 69d7e4b, transistors with both drawn
cells extracted, and `runs/plateau_grid.txt` holds it. Full mode settles at every corner and
level except slow_cold. There, steps to 6, 10 and 14 mA into 100 pF and to 6 mA into 47 pF with
1 us edges, and steps to 1 to 14 mA into 100 pF and to 1 to 6 mA into 47 pF at 30 mA/us, limit-cycle
at 303 to 352 mV, their mean 90 to 124 mV low. No case into 10 pF cycles, and 20 and 30 mA
settle. In eco mode the ripple after the release reaches 56 to 58 mV at slow_cold for 3 mA at
30 mA/us, and 33 and 36 mV at slow_hot for 0.3 and 1 mA (71 to 74 mV and 36 to 38 mV in the
grid at 7cbe78d, with the 0.45 um pass device).

The drawn cells, from the same run:

| Cell | Configuration | DRC | LVS | Area | Block row |
|---|---|---|---|---|---|
| tumra_bias | signoff/tumra_bias.toml | clean | match | 5794 um2 | bias_alone_settle met at every corner (SIGNOFF PASS) |
| tumra_ea | signoff/tumra_ea.toml | clean | match | 28226 um2 | the ea_alone rows, open where listed in `signoff/pending` |

Four planted faults are caught in that run: a reservoir switch drawn at a tenth of its width
(reservoir_switch), a bleed with half its squares (quiescent_eco), a bias mirror leg wired
to the wrong net in the layout (LVS), and substrate ties turned into bare metal (our LU.b
measurement, which the kit's deck misses). Crossings outside CI are in `runs/crossings.txt`
(`make crossings`, commit f8cd7eb, both drawn cells extracted). They have not been rerun
since the pass device went to 0.4 um and the limiter reference gained its nulling resistor and
eco park. The plateau, limit_loop and replica_loop benches and undershoot_10p have never been
run at the crossings, and their ea_step figures come from the earlier bench that held the gate
with a source.

## Blocks

| Cell | File | Ports | Function |
|---|---|---|---|
| tumra_bias | spice/tumra_bias.spice | vin vss eco nb_ref nb_ea pb_ea mode_eco mode_full | Weak-inversion beta multiplier with rhigh and a start-up leg, mode-switched mirror legs (designed for IB of 0.1 uA eco, 1.5 uA full at typical), two inverters buffering eco (drawn, `layout/tumra_bias.py`) |
| tumra_refbuf | spice/tumra_refbuf.spice | vin vss vref fb_ref nb_ref mode_full vrb | 5T OTA in unity gain, tail 4 IB (6 IB in full mode), idles with no DC output current; reservoir at vrb of 4.4 pF hv NMOS gate plus 64 pF cmim switched in by mode_full |
| tumra_ea | spice/tumra_ea.spice | vin vss vrb vfb nb_ea pb_ea mode_eco mode_full gate | CTA with triode-MOS LCMFB and source inputs, a cmim carrying vfb onto M4's gate, a shunt at vfb designed for about 25 uA with its own level shifter, series limiters on both output devices referenced to vrb across rppd by a Miller-compensated loop with a nulling resistor, parked in eco mode (drawn, `layout/tumra_ea.py`) |
| tumra_pass | spice/tumra_pass.spice | vin gate vout | sg13_hv_pmos 3.6 mm / 0.4 um in 360 fingers |
| tumra_bleed | spice/tumra_bleed.spice | vout vss | rhigh, 2.98 uA at 1.2 V at typical (schematic, the model bench's bleed sweep in the CI run of 69d7e4b) |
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
- Python 3 with venv. `make` builds `build/venv` from `requirements.txt` (numpy, scipy,
  matplotlib and pytest, pinned), and adds the klayout package of the same version as the kit's
  KLayout for the rule and area tests. The measurement code in `measure/` uses only the
  standard library. The model in `model/` uses numpy and scipy, and `doc/plots.py` uses
  matplotlib.
- KLayout's Python module in `$PYTHON_EXE` (default /opt/eda/bin/python3), which places the
  kit's PCells in the layout scripts and runs our rule script.

Two commands do all the set-up:

- `make sim` runs the function bench at the typical corner.
- `make check` is the test command that CI runs (`.ci/run` installs what is missing and calls
  it). It runs the measurement, model, plot and rule tests, builds the layouts and runs the rule script on
  them, then `signoff run` whole on each configuration in `signoff/` (tumra.toml for every row
  of the specification, tumra_ea.toml and tumra_bias.toml for the drawn cells' DRC, LVS and
  block rows), then prints `signoff/pending`, each configuration's exit status and verdict, and
  the failed items of any configuration that fails (`tools/failed_items.py`).

`make layout` writes the drawn cells' GDS to `build/layout/` (never committed), `make rules`
measures LU.b and the wide-metal spacing rules on them, and `make pictures` redraws the PNGs in
`doc/`. `python3 tools/net_caps.py NETLIST NET...` totals the ground and coupling capacitance of
the named nets in an extracted netlist, such as build/signoff/CONFIG.sim.BENCH/netlists/tumra_ea.spice.
There is no clocked logic in TUMRA. The mode inverters are transistors inside
tumra_bias, so there is no RTL and no digital flow.

`make crossings` runs block benches at crossings of the specification's ranges (slow and cold
at 1.5 V, fast and hot at low supply, transistors against passives) outside CI and writes
`runs/crossings.txt`. `make plots` runs the model, stability and start-up benches and the
model's load-step families (`datasheet/tumra.toml`) at typical, one simulation at a time, and
redraws the datasheet plots in `doc/` (about 20 minutes on one core).

`make plateau-grid` runs the plateau bench outside CI over every corner, from bleed-only load to 1,
3, 6, 10, 14, 20 and 30 mA in full mode and 0.3, 1 and 3 mA in eco, each with 1 us and 30 mA/us
edges, into 10, 47 and 100 pF, and writes every case's figures to `runs/plateau_grid.txt`, failures
included. A case that gives no figure is marked there and makes the target fail once all have run.
It runs 300 simulations, two at a time (PLATEAU_JOBS). A settled case takes 10 to 45 s of one core
and an oscillating one 5.5 to 8 minutes. The committed file is the whole grid at 69d7e4b, run
with PLATEAU_JOBS=7 in 22 minutes (Results above). Its first line says 69d7e4b-dirty, because
the target then truncated its own tracked output before it read the commit. The target now reads
the commit first.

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
| stability | pm_deg | Middlebrook double injection at vfb on tumra_core, worst over 13 (eco) or 16 (full) loads from bleed-only up, 3 a decade. Node sets put conv_gate at vin and the switched plate at vss, and a 500 us transient stands in where Newton's method fails |
| refbuf_loop | pm_deg | the same at fb_ref, at no load, a tenth of full load and full load |
| lowline | shift_pct (a magnitude) | 30 mA, full mode, vin 2.0 V then 1.5 V |
| linestep | deviation_mv | 30 mA, full mode, vin 1.6 to 2.5 V and back with 1 us edges |
| dcerror | high_mv, low_mv | DC load sweep from the operating point, 31 points, with a 100 us transient fallback where Newton's method fails |
| startup | settle_us, peak_v | 10 us vin ramp with vref already at 1.2 V, no load |
| bias_startup | settle_us | bias supply current within 5 % of its settled value, 10 us ramp |
| plateau | ripple_mv, mean_mv, and each for the loaded_ and released_ plateau | a step from bleed-only load to {level} at 61 us (1 us edges, or 30 mA/us with {fast} = 1), held 40 us, released, then bleed-only load to 132 us; peak-to-peak and mean of vout - 1.2 V in the last 20 us of each plateau, the worst of the two |
| quiescent | eco_ua, full_ua | input current with no load, mean over 250 to 300 us of a transient |
| leakage | leak_ua, bleed_ua, bleed_ratio | pass device off with 1.3 V across it, bleed at 1.2 V |
| reservoir_switch | switch_kohm | on resistance of the reservoir's switch in full mode, 10 uA into the switched plate, operating point |
| ea_step | lag_down_ns, lag_up_ns, cap_down_ua, cap_up_ua, i100/i150 (uA and % of cap), ramp lags, gate_travel_mv | tumra_ea with the bias and the buffer, loaded by tumra_pass (drain on 1.2 V through 10 ohm, with the bleed), output current read through a zero-volt source, gate idle level through 150 kohm. vfb from a source through 20 ohm, the error stepped in 1 ns to 100, 150 and 400 mV and ramped at 30 mV/ns, both ways, 30 ns each. Current from 15 to 25 ns, lag from 100 mV of error to 63 % of it |
| ea_alone | as ea_step | the same with the undrawn buffer replaced by its reservoir fed through 10 kohm, for the amplifier's own configuration |
| bias_alone | settle_us | tumra_bias alone with its consumers, sink current within 5 % from a 10 us ramp |
| limit_loop | pm_deg (full), park_mv (eco) | command bench (`python -m measure.loops limit`, deck `benches/inner_loops.sp`): a copy of the simulated tumra_ea with xmconvinm's gate moved off conv, and Middlebrook double injection there, in the whole regulator at bleed-only load. Full mode is the limiter reference's working loop (vrb_slow forced across rppd). In eco mode xswconv opens the rppd and xswconvpark holds conv_gate at vin, so there is no loop, and the bench gives how far conv_gate sits below vin |
| replica_loop | pm_deg | the same at xmrrep's gate (rgate to rep_top), the LCMFB triodes left on rgate, both modes |
| model | undershoot_model_mv, undershoot_transistor_mv, undershoot_error_pct (a magnitude), psrr_10k_db, offset, regulation, noise, eco undershoot | command bench (`python -m model`): DC, AC, .noise and step runs of each block at the run's corner (`model/decks/`), the loop's equations in `model/loop.py`, and the loadstep deck itself stopped 10 us after the edge |
| model_families (datasheet/tumra.toml) | undershoot against load, edge, load capacitance and mode | the model at typical, and the loadstep deck at 10 and 100 pF in both modes for comparison |

## Documents

- `doc/datasheet.md`: pins, operating conditions, electrical characteristics over the five
  corners, typical curves, the model and the known limits.
- `doc/design_review.rst`: the design review's cases, fixes and the benches that cover them.
- `doc/failures.md`: design failures met, with cause and fix.
- `doc/amplifier_notes.md`: the error amplifier's idle point, stability bound and step behaviour.
- `doc/layout_tumra_ea.png`, `doc/layout_tumra_bias.png`: the drawn cells.
- `doc/plot_*.png`: datasheet plots at the typical corner, drawn by `doc/plots.py` from
  `signoff sim` runs (`make plots`). Each names its run, its source (model or extracted
  transistors) and the commit checked out when it was drawn, marked where the design or bench
  files differed from that commit. The model-family plots (`plot_families.png`,
  `plot_loadstep_compare.png`) come from the `model_families` bench of `datasheet/tumra.toml`.
