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
schematics. The transients that must show the buffer's inner loop (ring,
kick, powerup) run on the trapezoidal rule at 1 ns steps.

The clean-clone `.ci/run` of these sources, with an empty HOME, passed:
SIGNOFF PASS for signoff/ptat_core.toml and for signoff/sasket.toml, whose
27 rows took 1511 s and its three planted faults 1061 s, in 2758 s for
the whole run (`make transfer` 61 s, `make test` 2692 s). The figures below
come from that run, core extracted.

| Row | Limit | Figure, core extracted | Status |
|---|---|---|---|
| supply_current | ≤ 120 µA, typ | 83.8 µA | met |
| supply_current_budget (project row) | ≤ 85 µA, typ | 83.8 µA | met |
| output_noise (project row), 10 Hz to 10 MHz | ≤ 0.5 mV, typ | 0.415 mV | met |
| off_current (project row), 100 µs after EN falls | ≤ 100 nA, typ | 11.8 nA; 893 nA at fast_hot (printed, stretch) | met |
| off_discharge (project row), VOUT 10 µs after EN falls | ≤ 5 mV | at most 0.276 mV (fast_hot) | met |
| wake_up (project row), 30 to 40 µs after EN rises, switch closed | ≤ 1 mV | at most 0.017 mV (slow_cold); from 20 µs (goal, 1 mV) 1.97 mV at slow_cold | met; goal missed at slow_cold |
| linearity, linearity_stretch | ≤ 1.0 mV, ≤ 0.5 mV (stretch) | 0.193 to 0.330 mV (fast_hot) | met |
| function_typ, function_corners | 1.92 to 2.08 mV/K; 575 to 620 mV at 25 C | 1.9958 mV/K; 595.0 to 597.5 mV | met |
| trim_error, after a 25 C trim | ≤ 2.5 C | 1.52 C worst of 36 samples (slow_cold sample 4) | met |
| supply_shift | ≤ 2 mV | at most 0.383 mV (slow_cold, 25 C) | met |
| powerup, worst of the switch closed and open | ≤ 1 mV | at most 0.105 mV (slow_hot, both states) | met |
| startup, startup_mismatch | ≤ 1 mV | at most 0.017 mV at the five corners, 0.044 mV over 16 samples | met |
| phase_margin, loop_ugf, buffer_gain_margin | ≥ 55°, ≥ 1 MHz, ≥ 10 dB | 61.8° (fast_hot) to 70.7°, 1.13 to 1.59 MHz, at least 20.4 dB | met |
| core_phase_margin, aux_phase_margin | ≥ 55° | 67.3° to 70.8°; 95.1° to 105.2° | met |
| kick_settling, code 32 | ≤ 1 mV | at most 0.0071 mV (typ) | met |
| kick_settling_codes (project row), codes 0, 48 and 63 at slow_cold and fast_cold | ≤ 1 mV | at most 0.0067 mV (slow_cold, code 48) | met |
| output_ring (project row), VOUT peak to peak 2 to 3.5 µs after 5 fC, switch open | ≤ 1 mV | at most 0.00016 mV (typ) | met |
| model_agreement, model_trim_error | ≤ 1 mV, ≤ 2.5 C, typ | 0.124 mV; 1.07 C over 40 samples | met |
| model_kick_droop, model_kick_settling (project rows) | within 20 % | at most 9.4 % and 4.9 % (typ) | met |
| model_population_trim_error (project row) | ≤ 2.5 C | at most 1.60 C (slow_cold) | met |
| Planted faults | caught | start-up pull-down removed (powerup, 596 mV at typ; slow ramp, 791 mV at slow_hot), buffer pair width (model_trim_error, 14.2 C) | caught |

The power bench in sign-off holds the sampling switch closed and steps by
up to 100 ns. `make resolved-wake` runs it with the switch open at 1 ns
steps, outside sign-off: on these sources it gave at most 0.0165 mV from
30 µs after EN rises (slow_cold), and from 20 µs 1.94 mV at slow_cold and
at most 0.90 mV at the other corners.

signoff/pending lists what is open: the start-up's 0.5 µA budget (it
draws 1.44 µA after three recorded attempts) and the auxiliary loop's
margin reading. The design failures met on the way, with their causes and
fixes, are in doc/design_notes.rst, and the reviews, with the run that
covers each finding, are in doc/design_review.rst.

### 1.1 Drawn and extracted core

The following figures come from `signoff run signoff/ptat_core.toml` in
the last clean-clone run on these sources, on the GDS that `make layout`
writes. The layout-rule figures are those of the release before the core
gained its switches and CF, and were not re-read here.

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck | no violation (density rules off for a block) |
| LVS, Magic and netgen | match, 586 devices and 9 ports, EN and ENB included |
| Extraction | 2489 fF and 45 resistors of wiring |
| core_slope, VPTAT slope of the core alone | 0.7951 to 0.7997 mV/K over typ, slow_cold and fast_hot (limit 0.768 to 0.832), extracted |
| Placement, own script | centroids of Q1 and Q2, R1 and R2, M1 to M3, ML1 and ML2 coincide (0 µm, limit 0.5 µm); 184 ring devices; no MIM over a matched group |
| Area | 69,687 µm² |
| Planted layout faults | R1's four units bunched at one end of the row (caught by r_centroid, 36.9 µm, in the run before) and one R2 unit drawn into R1: both caught (faults, 2 of 2) in the last clean-clone run |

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
| `make resolved-wake` | the wake-up from EN with the sampling switch open, at 1 ns steps, at every corner, outside sign-off (20 to 45 minutes a corner) |

Sasket's only logic is the pair of kit inverters that buffer EN; the trim
bits are pins, so there is no logic bench and no OpenROAD flow.
