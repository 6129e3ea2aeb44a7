# Sasket

Sasket is a temperature-sensor macro for IHP SG13G2. Its buffered output is
proportional to absolute temperature at 2.0 mV/K, from 466 mV at -40 C to
796 mV at 125 C, and drives an ADC sampling capacitor directly. A PTAT core
with an npn13G2 1:8 pair gives 0.8 mV/K, and a three-stage buffer with
damping-factor-control (DFC) compensation amplifies it by 2.5 through a
tapped rppd divider. Six trim pins set the gain within ±4 % in steps near
0.13 %.

```
                 VA, VB  ┌─────────┐  KICK
            ┌───────────►│ startup ├──────────┐
            │            └────┬────┘          │
            │          VBP    ▼               ▼
            │            ┌─────────────────────────┐  VPTAT  ┌──────────────┐
            └────────────┤        ptat_core        ├────────►│ INP          │
                         │ 36:288 npn13G2, R1, R2, │   VBP   │  dfc_buffer  ├──┬──► VOUT ──┬── 10 pF
                         │ mirror, loop amplifier  ├────────►│ (bias)       │  │            └── TG ── 4 pF
                         └─────────────────────────┘         │ INN          │  │
                                                             └──────▲───────┘  │
                                                                 FB │  ┌───────┴──────┐
                                                                    └──┤ trim_network │◄── TRIM0..TRIM5
                                                                       └──────────────┘
```

## 1. Results

The macro's rows are judged by `signoff run signoff/sasket.toml`, whose
benches simulate the whole macro with the PTAT core extracted from its
drawn layout (`make extracted`) and the start-up, buffer and trim network as
schematics. The table below gives the worst figure of each row over its
locked corners, all from one clean-clone run of `.ci/run` with an empty
HOME, on these sources before the trim and kick runs were allowed an hour
each, which changes no figure (the spec check of `signoff run signoff/sasket.toml`
took 2438 s on 8 cores). Every macro bench in it simulated the extracted
core, and the model bench set the Verilog-A model's parameters from that
macro.

| Row | Limit | Worst, core extracted | Corner | Status |
|---|---|---|---|---|
| function_typ, VOUT slope at code 32 | 1.92 to 2.08 mV/K | 1.9988 mV/K | typ | met |
| function_corners, VOUT at 25 C | 575 to 620 mV | 595.20 to 597.99 mV | slow_cold, fast_hot | met |
| linearity, deviation from the fitted line | ≤ 1.0 mV | 0.472 mV | fast_hot | met |
| linearity_stretch (stretch goal) | ≤ 0.5 mV | 0.472 mV | fast_hot | met |
| trim_error, after a 25 C trim, 12 samples at each of three corners | ≤ 2.5 C | 1.53 C, all 36 samples | slow_cold, sample 12 | met |
| loop_ugf | ≥ 1 MHz | 1.42 MHz | slow_hot | met |
| phase_margin | ≥ 55 deg | 62.8 deg | fast_hot | met |
| kick_settling | ≤ 1 mV | 0.0085 mV | typ | met |
| supply_shift | ≤ 2 mV | 0.494 mV | fast_hot, 125 C | met |
| powerup, worst error from 30 to 40 µs after the ramp starts | ≤ 1 mV | 0.481 mV | slow_hot | met |
| supply_current | ≤ 120 µA | 112.85 µA | typ | met |
| core_phase_margin | ≥ 55 deg | 64.1 deg | fast_cold | met |
| startup | ≤ 1 mV | 0.104 mV | slow_cold | met |
| startup_mismatch (project row), 8 samples at each slow corner | ≤ 1 mV | 0.357 mV | slow_cold, sample 2 | met |
| aux_phase_margin (project row) | ≥ 55 deg | 120.1 deg | fast_cold | met |
| buffer_gain_margin (project row) | ≥ 10 dB | 17.3 dB | slow_hot | met |
| model_agreement, Verilog-A model against the macro over -40 to 125 C | ≤ 1 mV, typ | 0.429 mV (model against extracted core) | typ | met |
| model_trim_error, model error after trim, mean + 3σ of 40 samples | ≤ 2.5 C, typ | 2.10 C (model) | typ | met |
| core_area (reported) | none | 66,817 µm² (drawn core) | | reported |

In the same run linearity read 0.341 mV at typ, 0.290 mV at slow_cold and
0.472 mV at fast_hot. trim_error was at most 1.46 C at typ, 1.53 C at
slow_cold and 1.17 C at fast_hot, with no sample lost, and the untrimmed
error at code 32, which has no limit, spread from 0.45 to 9.23 C over the
36 samples. The kick settled to within 1 mV of its final value in at most
0.34 µs (fast_hot). startup read at most 0.104 mV over the ramp, the
zero-current start and the three held states at every corner, and at most
0.357 mV over the 16 mismatch samples of startup_mismatch. powerup reads
the largest error from 30 to 40 µs after the supply ramp starts, which is
20 to 30 µs after it ends.

The run ended in SIGNOFF PASS for both configurations, with every planted
fault caught. The start-up's pull-down removed was caught by powerup at
four corners (up to 582.9 mV; one corner read 0.025 mV) and, with the slow
ramp, by startup at four corners (up to 777.8 mV; one read 0.38 mV). One
device of the buffer's input pair drawn at w = 16 µm against 20 µm failed
model_trim_error with 11.83 C. The whole `.ci/run` took 3155 s.

The datasheet, doc/datasheet.rst, gives every row with its typical and
worst figure, the trim codes, application notes for the ADC load, the area
and the model's parameters, with its curves in doc/plots (`make plots`).
Every part of the specification is built and every binding row is met.
signoff/pending, which CI prints, holds one item of the project's own,
which gates no row: the regulated-cascode loop's gain rises in phase from
0 deg at low frequency, so the margin that aux_phase_margin reads (about
120 deg) has not been reviewed for such a loop, although a current step
into C3 settles with at most 3.4 % of undershoot. The design failures
met on the way, with their causes and fixes, are in doc/design_notes.rst,
and the reviews of the plan and of the signed-off macro, with the run that
covers each finding, the block runs and the corner crossings, are in
doc/design_review.rst.

### 1.1 Drawn and extracted core

The following figures come from the same run's `signoff run
signoff/ptat_core.toml` and `make layout-rules`, both on the GDS that
`make layout` writes.

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck | no violation (density rules off for a block) |
| LVS, Magic and netgen | match, 578 devices and 7 ports, the 184 leakage devices QL included |
| core_slope, VPTAT slope of the core alone | 0.7988 mV/K at typ, 0.7959 mV/K at slow_cold, 0.8025 mV/K at fast_hot (limit 0.768 to 0.832), extracted |
| Placement, own script | centroids of Q1 and Q2, R1 and R2, M1 to M3, ML1 and ML2 coincide (0 µm, limit 0.5 µm); 184 ring devices; no MIM over a matched group |
| Area | 256.2 × 260.8 µm, 66,817 µm² |
| LU.b, own measurement | 14.15 µm of margin (largest N+ to tie distance 5.85 µm) |
| Spacing beside wide lines, own measurement | smallest margin 0.135 µm (Metal2); no place applies on Metal4, Metal5 or the 10 µm and TopMetal2 rules |
| Planted layout faults | one R2 unit drawn into R1, caught by LVS; R1's four units bunched at one end of the row, caught by r_centroid (36.9 µm) |

## 2. Blocks

The macro has the following pins.

| Pin | Type | Description |
|---|---|---|
| VDD | supply | 1.08 V to 1.32 V |
| VSS | ground | substrate and analog ground |
| VOUT | analog output | 2.0 mV/K × T into 10 pF plus a switched 4 pF sampling capacitor |
| EN | digital input | high turns the macro on; low powers it down with VOUT pulled to VSS |
| TRIM0 to TRIM5 | digital inputs | gain trim code, TRIM5 most significant, code 32 nominal |

The leaf cells ptat_core, startup and dfc_buffer are xschem schematics drawn
with wires, with the reason for each size beside the device. The trim
network's regular strings and switch tree are typed out into
xschem/trim_network.sch by its own script, xschem/trim_network.py.
netlist/sasket.spice connects the cells. The benches are in benches/, with
their measurements in sasket/.

The PTAT core is drawn by layout/ptat_core.tcl, one Magic script that
sources a procedure file for each part: the bipolar array
(layout/bipolar_array.tcl), the interdigitated R1 and R2 row
(layout/resistor_rows.tcl) and the MOS devices and capacitors
(layout/mos_devices.tcl). The kit's MOS, resistor and capacitor PCells are
written by KLayout through one procedure (layout/pcells.tcl). The picture below is generated from the GDS by
scripts/layout_png.py (`make layout-png`).

![PTAT core layout](doc/plots/ptat_core_layout.png)

The drawn core has the following parts.

| Part | Arrangement |
|---|---|
| Q1, Q2 | 18 × 18 npn13G2 from the kit's cell, nine 6 × 6 clusters with Q1's at the centre, a substrate tie beside every device |
| QL | 184 npn13G2 around the clusters, two full rings and six devices centred on each side of a third, with collector, base and emitter on node A, so that their collector-substrate leakage loads Q1's branch as Q2's own loads E2 |
| R1, R2 | one row of 41 rppd units (w = 1 µm, l = 5 µm), R1's four spread so that both centroids fall on the row's middle, a dummy at each end; the rsil section of R1 along the row |
| M1 to M3 | one common-centroid row M1A M2A M3 M2B M1B with a dummy at each end |
| ML1, ML2 | loop amplifier pair, four fingers each, interleaved ABBAABBA |
| CC, RZ, CA | loop amplifier's Miller capacitor and nulling resistor, and the regulated cascode's Miller capacitor, cap_cmim, placed beside the array so that no MIM covers a matched device |

The core's own configuration simulates its extracted netlist: `make
extracted` runs `signoff extract` on the drawn core and
scripts/extracted_netlist.py puts selft=0 on each npn13G2 instance, as the
schematic has it, because the extraction carries the device geometry but not
this model switch. signoff/ptat_core.toml names that netlist with its
`extracted` key, and signoff checks that it matches the schematic. The
macro's configuration, signoff/sasket.toml, names the same netlist, so every
macro bench simulates the extracted core (section 1).

### 2.1 Behavioural model

model/sasket.va is a Verilog-A model of the macro for an SoC's own
simulations, compiled by OpenVAF (`make model` writes
build/model/sasket.osdi, which ngspice loads with `osdi` or `pre_osdi`). It
has the macro's pins and computes

    ΔVBE  = n(T) · kT/q · ln(8 (1 + dQ)),   n(T) = nf (1 + tnf dT + tnf2 dT²)
    VPTAT = K(T) · (ΔVBE + VOS_core),       K(T) = K0 (1 + tc1 dT + tc2 dT²)
    VOUT  = (VPTAT + VOS_buffer) / tap(code)

with the offsets and taps as quadratics in temperature. VOUT is valid only
above the minimum supply and after the power-up time, the supply current
is drawn from VDD with the output's included, EN turns the model off, the
pins switch at their inverters' measured points, and an output stage
fitted to the kick bench gives the droop and settling of the sampling
kick. Its defaults (model/sasket_typ.vams) and the per-corner cards
(model/corners/) are written by scripts/model_params.py (`make
model-params MODEL_RUNS=folder`) from a run folder; benches/model.py sets
every block parameter from operating points of the transistor macro at the
corner and mismatch draw it runs in, and the datasheet, doc/datasheet.rst,
gives the model's figures.

## 3. Use

On a fresh machine of this kind, two commands set up what the project needs
beyond the installed EDA tools (ngspice, OpenVAF, xschem, Magic, netgen,
KLayout and the IHP SG13G2 kit under PDK_ROOT):

    apt-get update && apt-get install -y make patch
    python3 -m pip install pytest numpy klayout

The main job, the typical-corner transfer of the whole circuit printed as a
table:

    make transfer

The tests, which CI runs (pytest, then `signoff run` whole on each
configuration in signoff/):

    make test

The project needs `signoff`, the installed sign-off command. Its last line
is its verdict, and only SIGNOFF PASS is signed off. While rows stand in
signoff/pending the verdict is not a pass.

Further targets:

| Target | What it does |
|---|---|
| `make layout` | draws the core into build/layout/ptat_core.gds |
| `make extracted` | extracts the core for the macro benches |
| `make model` | compiles the Verilog-A model with OpenVAF |
| `make model-params MODEL_RUNS=folder` | writes the model's defaults, corner cards and spreads from a run folder of the model, kick and powerup benches |
| `make plots` | remakes the datasheet's curves in doc/plots from a run folder (`RUN=`, default build/signoff/sasket); needs matplotlib (`python3 -m pip install matplotlib`) |
| `make layout-rules` | the project's own measurements of LU.b and of the spacing beside wide lines on the drawn core, printed as margins |
| `make block-runs` | the block runs of the design review, outside sign-off |
| `make crossings` | the shortest bench of each block at the crossings of the specification's ranges, outside sign-off |

Sasket's only logic is the pair of kit inverters that buffer EN; the trim
bits are pins, so there is no logic bench and no OpenROAD flow.
