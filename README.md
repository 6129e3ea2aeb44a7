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

@@RESULTS@@

## 2. Blocks

The macro has the following pins.

| Pin | Type | Description |
|---|---|---|
| VDD | supply | 1.08 V to 1.32 V |
| VSS | ground | substrate and analog ground |
| VOUT | analog output | 2.0 mV/K × T into 10 pF plus a switched 4 pF sampling capacitor |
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
(layout/mos_devices.tcl). The picture below is generated from the GDS by
scripts/layout_png.py (`make layout-png`).

![PTAT core layout](doc/plots/ptat_core_layout.png)

The drawn core has the following parts.

| Part | Arrangement |
|---|---|
| Q1, Q2 | 18 × 18 npn13G2 from the kit's cell, nine 6 × 6 clusters with Q1's at the centre, a ring of 76 dummies, a substrate tie beside every device |
| R1, R2 | one row of 41 rppd units (w = 1 µm, l = 5 µm), R1's four spread so that both centroids fall on the row's middle, a dummy at each end; the rsil section of R1 along the row |
| M1 to M3 | one common-centroid row M1A M2A M3 M2B M1B with a dummy at each end |
| ML1, ML2 | loop amplifier pair, four fingers each, interleaved ABBAABBA |
| CC, CA | Miller and cascode-loop capacitors, cap_cmim; CC lies over the array |

Every macro bench simulates the core's extracted netlist: `make extracted`
runs `signoff extract` on the drawn core and scripts/extracted_netlist.py
puts selft=0 on each npn13G2 instance, as the schematic has it, because the
extraction carries the device geometry but not this model switch. The
configuration names that netlist with its `extracted` key, and signoff
checks that it matches the schematic.

## 3. Use

On a fresh machine of this kind, two commands set up what the project needs
beyond the installed EDA tools (ngspice, xschem, Magic, netgen, KLayout and
the IHP SG13G2 kit under PDK_ROOT):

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
| `make layout-rules` | the project's own measurements of LU.b and of the spacing beside wide lines on the drawn core, printed as margins |
| `make block-runs` | the block runs of the design review, outside sign-off |
| `make crossings` | the shortest bench of each block at the crossings of the specification's ranges, outside sign-off |

Sasket has no logic: the trim bits are pins, so there is no logic bench and
no OpenROAD flow.
