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
dc2e3a5 on 2026-12-25. It exited 0 after 1576 s on 8 cores. tumra.toml ended SIGNOFF OPEN,
tumra_bias.toml SIGNOFF PASS and tumra_ea.toml SIGNOFF OPEN. Both drawn cells are simulated
extracted, the other blocks as schematics with estimated wire loads. Every row that is not met
stands in `signoff/pending`. Corners are the five locked ones, and each figure is the worst over
the row's conditions at that corner. The model's figures from the same run are in
`doc/datasheet.md`.

| Row | Limit | typical | slow_cold | slow_hot | fast_cold | fast_hot | Status |
|---|---|---|---|---|---|---|---|
| function_typical, function | at most 40 mV | 11.2 | 12.4 | 16.6 | 6.7 | 7.0 | met |
| undershoot (full, 100 pF) | at most 350 mV | 223 | 242 | 269 | 212 | 217 | met |
| undershoot_eco (stretch) | at most 300 mV | 924 | 1014 | 1106 | 648 | 682 | missed |
| phase_margin | at least 45 deg | 58.0 | 61.3 | 60.9 | 47.6 | 53.3 | met |
| refbuf_phase_margin | at least 60 deg | 90.3 | 90.5 | 90.8 | 90.0 | 90.2 | met |
| low_line | at most 1 % | 0.37 | 0.04 | 0.45 | 0.37 | 0.52 | met |
| line_step | at most 100 mV | 59.3 | 56.7 | 71.9 | 48.9 | 59.2 | met |
| dc_error_high (mean + 3 sigma, 30 samples) | at most 40 mV | 17.7 | 18.6 | 14.8 | 22.6 | 22.0 | met |
| dc_error_low (mean - 3 sigma, 30 samples) | at least -40 mV | -28.7 | -30.5 | -33.4 | -22.0 | -23.6 | met |
| startup_settle | at most 50 us | 23.4 | 44.0 | 26.7 | 15.7 | 9.9 | met |
| startup_peak | at most 1.32 V | 1.211 | 1.202 | 1.207 | 1.209 | 1.221 | met |
| bias_startup | at most 20 us | 15.3 | 18.0 | 16.8 | 12.6 | 11.6 | met |
| quiescent_eco | at most 8 uA | 6.81 | | | | | met |
| quiescent_full | at most 60 uA | 57.3 | | | | | met |
| model_agreement (model, full undershoot against the transistors) | at most 20 % at typical | 8.0 | | | | | met |
| psrr_10k (stretch, model, full mode, 30 mA) | at least 40 dB | 38.9 | 32.5 | 32.8 | 43.2 | 43.1 | missed at three corners |
| undershoot_10p (project, full, 10 pF) | at most 350 mV | 281 | 327 | 342 | 250 | 243 | met |
| step_rise, step_rise_10p (project) | at most 350 mV | 169 | 203 | 204 | 129 | 142 | met |
| step_ripple, step_ripple_10p (project) | at most 24 mV | 0.001 | 0.137 | 0.020 | 0.000 | 0.000 | met |
| plateau_ripple (project, 1 us edges, 6, 10 and 14 mA, 47 and 100 pF) | at most 24 mV | 0.000 | 0.002 | 0.000 | 0.000 | 0.000 | met |
| plateau_mean (project) | -40 to 40 mV | -7.7 | -8.9 | -12.1 | 6.7 | 6.8 | met |
| plateau_ripple_fast (project, 30 mA/us, 3 and 10 mA, 47 and 100 pF) | at most 24 mV | 0.000 | 0.003 | 0.000 | 0.000 | 0.000 | met |
| plateau_mean_fast (project) | -40 to 40 mV | -6.5 | -7.7 | -10.7 | 6.7 | 6.8 | met |
| plateau_ripple_eco (project, 1 mA, 100 pF) | at most 24 mV | 3.8 | 15.0 | 35.8 | 3.4 | 2.6 | missed at slow_hot |
| plateau_mean_eco (project) | -40 to 40 mV | -3.8 | -4.4 | -10.2 | 4.2 | -2.5 | met |
| limit_ref_phase_margin (project, flat reference, full) | at least 45 deg | 61.9 | 68.7 | 56.0 | 66.1 | 53.3 | met |
| limit_ref_parked (project, eco, conv_gate below vin) | at most 50 mV | 0.24 | 0.14 | 0.51 | 0.12 | 0.47 | met |
| cap_ref_phase_margin (project, cap reference, full) | at least 45 deg | 75.5 | 80.8 | 75.0 | 73.9 | 63.6 | met |
| cap_ref_parked (project, eco, cref_gate below vin) | at most 50 mV | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | met |
| replica_phase_margin (project, both modes) | at least 45 deg | 85.9 | 88.0 | 86.4 | 84.5 | 84.5 | met |
| reservoir_switch (project) | at most 1.2 kohm | 0.087 | 0.087 | 0.161 | 0.044 | 0.081 | met |
| ea_lag_down (project) | at most 3 ns | 1.64 | 1.30 | 3.14 | 0.64 | 1.69 | missed at slow_hot |
| ea_lag_up (project) | at most 3 ns | 2.32 | 2.02 | 3.73 | 1.47 | 2.70 | missed at slow_hot |
| ea_cap_need (project, mean - 3 sigma of the pull-down cap) | at least 36 uA | | | 36.7 | | | met |
| ea_cap_edge_down, ea_cap_edge_up (project, mean + 3 sigma) | at most 24.4 / 25.1 uA | | 23.3 / 24.8 | | | | met |
| ea_cap_bound_down, ea_cap_bound_up (project) | at most 58 uA | | | | | 39.8 / 40.6 | met |
| ea_cap_spread_down, ea_cap_spread_up (project, sigma / mean of 30 samples) | at most 0.0333 | | 0.0350 / 0.0344 | 0.0185 / 0.0194 | | | missed at slow_cold |
| ea_knee_sharp_up (project, i100 share of cap) | at most 90 % | 61.9 | 92.7 | 31.5 | 72.8 | 33.0 | missed at slow_cold |
| ea_knee_sharp_down, ea_knee_soft (project) | at most 90 %, at least 50 % | | | | | | met |

The amplifier's output-current cap now falls with temperature (doc/amplifier_notes.md). Its
nominal pull-down cap is 29.0 uA at typical, 21.0 and 38.8 uA at slow_cold and slow_hot, and
18.9 and 39.8 uA at fast_cold and fast_hot (ea_step). Against the CI run of 69d7e4b, whose cap
was flat at 38.8 to 50.0 uA, the load plateaus at slow_cold no longer limit-cycle, the
full-mode undershoot at typical grew from 189 to 223 mV and at fast_cold from 137 to 212 mV,
and undershoot_10p at slow_hot from 337 to 342 mV. tumra_ea's own rows (ea_alone) miss where
ea_step's do, and its ea_cap_edge_up reads 25.17 uA against 25.1 uA at slow_cold.

`make plateau-grid` ran the wider grid (300 cases) at 5d94ffd, transistors with both drawn
cells extracted (`runs/plateau_grid.txt`). Full mode settles at every corner, level, edge and
load, with ripple under 0.004 mV. In eco mode the ripple reaches 62 to 64 mV at slow_cold for
3 mA at 30 mA/us and 26 to 37 mV at slow_hot into 100 pF (56 to 58 mV and 33 to 36 mV at
69d7e4b). dc2e3a5 differs from 5d94ffd only in the cap reference's eco park, which leaves full
mode as it was apart from a switch in the gain branch.

The drawn cells, from the same run:

| Cell | Configuration | DRC | LVS | Area | Block row |
|---|---|---|---|---|---|
| tumra_bias | signoff/tumra_bias.toml | clean | match | 5794 um2 | bias_alone_settle met at every corner (SIGNOFF PASS) |
| tumra_ea | signoff/tumra_ea.toml | clean | match | 37817 um2 | the ea_alone rows, open where listed in `signoff/pending` |

Four planted faults are caught in that run: a reservoir switch drawn at a tenth of its width
(reservoir_switch), a bleed with half its squares (quiescent_eco), a bias mirror leg wired
to the wrong net in the layout (LVS), and substrate ties turned into bare metal (our LU.b
measurement, which the kit's deck misses). The crossings outside CI (`make crossings`,
`runs/crossings.txt`, and `make plateau-crossings`, `runs/plateau_crossings.txt`, both at
5d94ffd, both drawn cells extracted) meet their rows except at ss, -40 C, 1.5 V, below the
specification's supply, where every plateau limit-cycles and the stability bench finds no eco
operating point at two loads into 10 pF. signoff/pending lists them. signoff labels the figures
of the regulator's benches "on the schematic", since tumra_refbuf, tumra_pass and tumra_bleed
have no layout. The netlists it simulates hold tumra_ea and tumra_bias as extracted.

## Blocks

| Cell | File | Ports | Function |
|---|---|---|---|
| tumra_bias | spice/tumra_bias.spice | vin vss eco nb_ref nb_ea pb_ea mode_eco mode_full | Weak-inversion beta multiplier with rhigh and a start-up leg, mode-switched mirror legs (designed for IB of 0.1 uA eco, 1.5 uA full at typical), two inverters buffering eco (drawn, `layout/tumra_bias.py`) |
| tumra_refbuf | spice/tumra_refbuf.spice | vin vss vref fb_ref nb_ref mode_full vrb | 5T OTA in unity gain, tail 4 IB (6 IB in full mode), idles with no DC output current; reservoir at vrb of 4.4 pF hv NMOS gate plus 64 pF cmim switched in by mode_full |
| tumra_ea | spice/tumra_ea.spice | vin vss vrb vfb nb_ea pb_ea mode_eco mode_full gate | CTA with triode-MOS LCMFB and source inputs, a cmim carrying vfb onto M4's gate, a shunt at vfb designed for about 25 uA with its own level shifter, series limiters on both output devices whose cap falls with temperature (a weak-inversion pair's offset less a tap of vrb, across rppd), parked in eco mode (drawn, `layout/tumra_ea.py`) |
| tumra_pass | spice/tumra_pass.spice | vin gate vout | sg13_hv_pmos 3.6 mm / 0.4 um in 360 fingers |
| tumra_bleed | spice/tumra_bleed.spice | vout vss | rhigh, 2.98 uA at 1.2 V at typical (schematic, the model bench's bleed sweep in the CI run of 69d7e4b) |
| tumra_core | spice/tumra.spice | vin vss vref eco vout vfb vrb vrb_ea fb_ref vin_bias | The five blocks and the wire loads between them, with both loops and the bias supply brought out for benches |
| tumra | spice/tumra.spice | vin vss vref eco vout | tumra_core with its loops closed |

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| vin | supply | 1.6 to 2.5 V (1.5 V only for the low-line row, at 30 mA in full mode) | input rail |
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
It runs 300 simulations, PLATEAU_JOBS at a time (default two). The committed file is the whole
grid at 5d94ffd, run with PLATEAU_JOBS=3 in about 30 minutes.

Three more targets record margin runs outside CI, failures included:

- `make cap-sweep` scales the current into the limit diode of the extracted amplifier and runs the
  deciding plateaus at the cold corners and crossings, and the load steps at the hot corners
  (`runs/cap_sweep.txt`).
- `make plateau-crossings` runs the plateau rows' cases at ss, -40 C with bcs passives and at ss,
  -40 C, 1.5 V (`runs/plateau_crossings.txt`).
- `make plateau-doubled` runs the slow_cold plateaus with every capacitor on up, down and common
  doubled in the extracted amplifier (`runs/plateau_doubled.txt`).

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
