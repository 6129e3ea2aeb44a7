Sasket datasheet
================

1. Description
--------------

Sasket is a temperature-sensor macro for IHP SG13G2. Its output is
proportional to absolute temperature at 2.0 mV/K, which gives 466.3 mV at
-40 C, 596.3 mV at 25 C and 796.3 mV at 125 C, and it drives the sampling
capacitor of an ADC directly.

A PTAT core forces the ΔVBE of an npn13G2 pair with a 1:8 emitter ratio
(36 and 288 devices) across R1 and mirrors the current into R2, which gives
VPTAT at 0.8 mV/K. A three-stage buffer with damping-factor-control (DFC)
compensation amplifies VPTAT by 2.5 through a tapped rppd divider. Six trim
pins select the divider tap and set the gain within ±4 % in steps near
0.13 %. A static start-up circuit removes the zero-current state of the core.
Sasket has no clock and no logic.

The block diagram below shows the four cells.

::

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

2. Pins
-------

The macro has the following pins.

.. list-table::
   :header-rows: 1
   :widths: 20 18 62

   * - Pin
     - Type
     - Description
   * - VDD
     - supply
     - 1.08 V to 1.32 V
   * - VSS
     - ground
     - substrate and analog ground
   * - VOUT
     - analog output
     - 2.0 mV/K × T into 10 pF plus a switched 4 pF sampling capacitor
   * - TRIM0 to TRIM5
     - digital inputs
     - gain trim code, binary, TRIM5 most significant, code 32 nominal

3. Operating conditions
-----------------------

Every figure of section 4 holds under the following conditions.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Condition
     - Range
   * - Supply VDD
     - 1.08 V to 1.32 V
   * - Temperature
     - -40 C to 125 C
   * - Load on VOUT
     - 10 pF to VSS, plus a 4 pF sampling capacitor connected through an
       SG13G2 CMOS transmission gate
   * - Sampling capacitor
     - discharged to 0 V before each sample
   * - TRIM0 to TRIM5
     - static logic levels, 0 V or VDD

The trim pins drive only gates in the trim network and draw no DC current.
A change of code moves VOUT by one or more steps, so the code must not
change while VOUT is being sampled.

4. Electrical characteristics
-----------------------------

Each row below is a row of the specification, a row of the project (marked
as such) or the drawn core's own row. A row of the specification carries
the specification's limit, and the other rows carry the project's. The
typical figure is taken at the typ corner (tt, 1.20 V, 25 C), and for a row
with samples it is the worst sample there. The worst figure is the worst
over the row's corners. Figures come from one clean-clone run of
``.ci/run`` on these sources:

- Run R is its whole ``signoff run signoff/sasket.toml``, whose spec check
  took 2438 s on 8 cores. Every macro bench in it simulated the PTAT core
  extracted from its drawn layout, with the start-up, buffer and trim
  network as schematics, and the model bench set the model's parameters
  from operating points of that macro (section 8).
- Run C is its whole ``signoff run signoff/ptat_core.toml`` on the GDS
  that ``make layout`` writes.

Benches that sweep temperature run at typ, slow_cold and fast_hot, and the
others at all five corners (typ, slow_cold, slow_hot, fast_cold and
fast_hot), which Architecture, section 5 describes. startup_mismatch runs
at slow_cold and slow_hot only.

.. list-table::
   :header-rows: 1
   :widths: 22 13 12 12 12 15 7 7

   * - Row
     - Limit
     - Typical
     - Worst
     - Corner of worst
     - Source
     - Run
     - Status
   * - function_typ, VOUT slope at code 32
     - 1.92 to 2.08 mV/K
     - 1.9988 mV/K
     - 1.9988 mV/K
     - typ
     - extracted core
     - R
     - met
   * - function_corners, VOUT at 25 C, code 32
     - 575 to 620 mV
     - 596.67 mV
     - 595.20 mV and 597.99 mV
     - slow_cold and fast_hot
     - extracted core
     - R
     - met
   * - linearity, deviation from the best-fit line over -40 to 125 C
     - ≤ 1.0 mV
     - 0.341 mV
     - 0.472 mV
     - fast_hot
     - extracted core
     - R
     - met
   * - linearity_stretch, the same deviation (stretch)
     - ≤ 0.5 mV
     - 0.341 mV
     - 0.472 mV
     - fast_hot
     - extracted core
     - R
     - met
   * - trim_error, after a one-point trim at 25 C, 12 samples a corner
     - ≤ 2.5 C
     - 1.46 C
     - 1.53 C
     - slow_cold, sample 12
     - extracted core
     - R
     - met
   * - untrimmed_error, at code 32, 12 samples a corner (reported)
     - none
     - 8.08 C
     - 9.23 C (least 0.45 C)
     - slow_cold
     - extracted core
     - R
     - reported
   * - loop_ugf, buffer loop unity crossing
     - ≥ 1 MHz
     - 1.69 MHz
     - 1.42 MHz
     - slow_hot
     - extracted core
     - R
     - met
   * - phase_margin, buffer loop
     - ≥ 55 deg
     - 67.0 deg
     - 62.8 deg
     - fast_hot
     - extracted core
     - R
     - met
   * - buffer_gain_margin, buffer loop (project row)
     - ≥ 10 dB
     - 18.5 dB
     - 17.3 dB
     - slow_hot
     - extracted core
     - R
     - met
   * - kick_settling, VOUT error 2 µs after the sampling kick
     - ≤ 1 mV
     - 0.0085 mV
     - 0.0085 mV
     - typ
     - extracted core
     - R
     - met
   * - supply_shift, VOUT across 1.08 to 1.32 V at -40, 25 and 125 C
     - ≤ 2 mV
     - 0.188 mV
     - 0.494 mV
     - fast_hot, 125 C
     - extracted core
     - R
     - met
   * - powerup, largest VOUT error 20 to 30 µs after a 10 µs supply ramp
     - ≤ 1 mV
     - 0.016 mV
     - 0.481 mV
     - slow_hot
     - extracted core
     - R
     - met
   * - supply_current, settled, code 32, load connected
     - ≤ 120 µA
     - 112.85 µA
     - 112.85 µA
     - typ
     - extracted core
     - R
     - met
   * - core_phase_margin, PTAT core loop
     - ≥ 55 deg
     - 65.6 deg
     - 64.1 deg
     - fast_cold
     - extracted core
     - R
     - met
   * - aux_phase_margin, regulated-cascode loop (project row)
     - ≥ 55 deg
     - 121.7 deg
     - 120.1 deg
     - fast_cold
     - extracted core
     - R
     - met
   * - startup, VOUT error after a slow ramp and from each held state
     - ≤ 1 mV
     - 0.010 mV
     - 0.104 mV
     - slow_cold
     - extracted core
     - R
     - met
   * - startup_mismatch, the same with 8 mismatch samples (project row)
     - ≤ 1 mV
     - none
     - 0.357 mV
     - slow_cold, sample 2
     - extracted core
     - R
     - met
   * - core_slope, VPTAT slope of the core alone (project row)
     - 0.768 to 0.832 mV/K
     - 0.7988 mV/K
     - 0.7959 mV/K
     - slow_cold
     - extracted core
     - C
     - met
   * - model_agreement, model against the transistors over -40 to 125 C
     - ≤ 1.0 mV
     - 0.429 mV
     - 0.429 mV
     - typ only
     - model and extracted core
     - R
     - met
   * - model_trim_error, mean plus 3σ after trim, 40 samples
     - ≤ 2.5 C
     - 2.10 C
     - 2.10 C
     - typ only
     - model
     - R
     - met
   * - core_area, PTAT core bounding box (reported)
     - none
     - 66,817 µm²
     - 66,817 µm²
     - none
     - layout
     - R
     - reported

In run R the trim error was at most 1.17 C at fast_hot, and no sample was
lost at any corner. The untrimmed error spans the 36 samples of all three
corners. The drawn core's bounding box is given in section 7.

5. Trim
-------

5.1 Code to gain
~~~~~~~~~~~~~~~~

The feedback divider runs from VOUT to VSS through 14 coarse rppd units
below the taps, a fine string of one pad unit and 63 step units that holds
the 64 taps, 16 fine pad units and 21 coarse units above (Architecture,
section 3.4). A six-level NMOS switch tree connects the tap of the code to
FB, which is a gate, so the switches carry no DC current. Tap k lies at
R_below = 14 R_c + (64 − k) R_f, and the gain is R_total / R_below with
R_total = 35 R_c + 80 R_f. Code 32 gives exactly 2.5 whatever the ratio of
the units, and VOUT rises with the code.

The fine units are 8 µm wide, so their contacts, whose temperature
coefficient is -950 ppm/K against +170 ppm/K for the body, make up about
10 % of their resistance. The block run trim_drift (``make block-runs``,
schematic) gives a gain drift of +2.7, -0.4 and -3.6 ppm/K at codes 0, 32
and 63 at typ, and +0.2, -3.3 and -7.0 ppm/K at fast_hot. A 0.16 pF
capacitor from VOUT to the middle tap balances the fine string's
capacitance to the substrate, as the 0.13 pF capacitor from VOUT to FB
balances FB.

The table below gives the nominal gain computed from the unit resistances
that xschem/trim_network.py states, R_c = 4.46 kΩ (w = 0.5 µm, l = 8.5 µm)
and R_f = 87 Ω (w = 8 µm, l = 2.405 µm), so R_total = 163.06 kΩ. These
values contain the end resistance of each unit as the kit's rppd model
gives it at its nominal sheet resistance. The wiring and the switches are
left out. The step is the gain's rise from the code below.

.. list-table::
   :header-rows: 1
   :widths: 12 20 18 16 16 18

   * - Code
     - TRIM5 to TRIM0
     - R_below (kΩ)
     - Gain
     - From 2.5
     - Step
   * - 0
     - 000000
     - 68.008
     - 2.3977
     - −4.09 %
     - none
   * - 16
     - 010000
     - 66.616
     - 2.4478
     - −2.09 %
     - 0.131 %
   * - 31
     - 011111
     - 65.311
     - 2.4967
     - −0.13 %
     - 0.133 %
   * - 32
     - 100000
     - 65.224
     - 2.5000
     - 0
     - 0.133 %
   * - 33
     - 100001
     - 65.137
     - 2.5033
     - +0.13 %
     - 0.134 %
   * - 48
     - 110000
     - 63.832
     - 2.5545
     - +2.18 %
     - 0.136 %
   * - 63
     - 111111
     - 62.527
     - 2.6078
     - +4.31 %
     - 0.139 %

The steps grow from 0.128 % at code 1 to 0.139 % at code 63.

5.2 Trim procedure
~~~~~~~~~~~~~~~~~~

Sasket is trimmed at one temperature. At 25 C the code whose VOUT lies
nearest 596.3 mV (2.0 mV/K × 298.15 K) is chosen. VOUT rises with the code,
so a binary search finds the two codes that bracket 596.3 mV, and the
nearer of the two is kept. The trim bench of section 4 trims each sample
this way.

A one-point trim pins the transfer line through 0 K and removes every error
proportional to temperature. It does not remove a constant offset at the
ΔVBE node, which leaves an error that grows away from 25 C (Architecture,
section 4.3).

6. Application notes
--------------------

6.1 Sampling load
~~~~~~~~~~~~~~~~~

When the ADC connects its discharged 4 pF capacitor, the charge on VOUT
shares at once, and VOUT drops by about VOUT × 4/14 (170 mV at 25 C, 229 mV
at 125 C) before the buffer restores it. The output stage sources the
recovery current. In run R VOUT settled to within 1 mV of its final value
in 0.21 µs (fast_cold) to 0.34 µs (fast_hot), well inside the 2 µs of the
kick_settling row, and its error at 2 µs was at most 0.0085 mV.

Note that the recovery overshoots. In the kick curves of section 10 VOUT
falls by 118 mV (slow_cold) to 219 mV (fast_hot), rises 61 mV (fast_cold)
to 113 mV (slow_hot) above its final value 32 ns to 51 ns after the switch
closes, and rings for about 0.3 µs before it settles.

The sampling capacitor must be discharged to 0 V before each sample, as the
specification states. A capacitor left charged above VOUT would instead pull
VOUT upward against the output stage's sink, which no bench covers. The
switch should stay closed for at least 2 µs before the ADC takes its
sample, because the settling is verified at 2 µs.

6.2 Output wiring
~~~~~~~~~~~~~~~~~

The 10 pF of the load includes the wire from VOUT to the ADC input and any
capacitance the ADC adds besides its sampling capacitor. The wire must be
kept within that budget, because the output pole and the buffer's phase
margin were verified with 10 pF.

6.3 Supply
~~~~~~~~~~

The kick draws its charge (about 3.2 pC at 125 C) from VDD through the
output stage within a fraction of a microsecond, so VDD should be decoupled
close to the macro. The benches drive VDD through 1 Ω. The supply_shift row
bounds the DC effect of VDD on VOUT. The rejection of supply ripple has not
been simulated.

VOUT is valid from 20 µs after the end of a 10 µs supply ramp (the powerup
row, which takes the largest error from 20 to 30 µs after the ramp's end). Before then it can lie well above its final value, up to 0.93 V at
fast_hot in the power-up curve of section 10, so readings taken during
power-up must be discarded.

7. Layout and area
------------------

The PTAT core is drawn by a Magic Tcl script and extracted for every macro
bench. Its bounding box is 256.2 × 260.8 µm (66,817 µm²). The array of
18 × 18 npn13G2 with its 184 leakage devices on node A, in two full rings
and six devices centred on each side of a third, spans 24 × 24 kit cells,
160.8 × 170.6 µm. R1, R2, the mirror and the loop
amplifier are placed beside and above the array, and the three cap_cmim
capacitors (CC with its nulling resistor RZ, and CA) lie beside it, so that
no MIM covers a matched device. The picture below is generated from the
GDS.

.. figure:: plots/ptat_core_layout.png

   PTAT core layout, drawn by layout/ptat_core.tcl.

The start-up, the buffer and the trim network are not drawn yet, so the
area of the whole macro is an estimate. scripts/area_estimate.py sums the
device areas in the schematic netlists (MOS W × L, resistor body w × l for
each leg, cap_cmim w × l, npn13G2 at the kit cell's 6.70 × 7.11 µm). It
scales the MOS and resistor area of the undrawn cells by the drawn core's
own ratio of layout area to device area, taken outside the bipolar array.
The array is left out because it is abutted kit cells and packs far denser
than the rest. The undrawn cells' capacitors are counted at their plate
area. The following table lists the sums.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Cell
     - MOS (µm²)
     - Resistors (µm²)
     - cap_cmim (µm²)
     - npn13G2 (µm²)
   * - ptat_core
     - 5,911
     - 402
     - 5,065
     - 24,200
   * - startup
     - 147
     - 0
     - 0
     - 0
   * - dfc_buffer
     - 588
     - 0
     - 1,331
     - 0
   * - trim_network
     - 18
     - 1,688
     - 193
     - 0

Outside its 508 kit cells the drawn core has 42,618 µm² for 11,378 µm² of
MOS, resistors and capacitors, a ratio of 3.75, which also counts the
empty places of the third ring. The undrawn cells hold 2,441 µm² of MOS
and resistors, which gives about 9,100 µm² when drawn, and 1,524 µm² of
capacitors. The macro is therefore estimated at 77,500 µm².
The estimate leaves out the wiring between the cells and to the pins. It
may be low for the trim network, whose 126 minimum-length switches take
their area from contacts and spacing rather than from their gates.

8. Behavioural model
--------------------

model/sasket.va is a Verilog-A model of the macro for simulations of the
SoC around it. It is compiled by OpenVAF (``make model`` writes
build/model/sasket.osdi, which ngspice loads with ``osdi`` or
``pre_osdi``) and has the pins VDD, VSS, VOUT and TRIM0 to TRIM5. It
computes the output as follows, with temperatures in kelvin and dT taken
from tnom for n(T) and from tref for K(T)::

    ΔVBE  = n(T) · kT/q · ln(8 · (1 + dQ)),  n(T) = nf (1 + tnf dT + tnf2 dT²)
    VPTAT = K(T) · (ΔVBE + VOS_core),          K(T) = K0 (1 + tc1 dT + tc2 dT²)
    VOUT  = (VPTAT + VOS_buffer) / tap(code),  tap(code) = tap_first - code · tap_step

The output follows this value through a first-order response with the time
constant tau and drives VOUT through rout. The supply draws idd. A trim
pin above half of VDD reads as 1.

The model bench (benches/model.py) takes the parameters from operating
points of the transistor macro, core extracted, at the corner and mismatch
draw that it runs in. At -40, 25 and 125 C it reads ΔVBE (Q1 against Q2),
the loop amplifier's offset (VB - VA), the core gain VPTAT / (VB - VE2)
and the buffer offset (FB - VPTAT), and at 25 C it reads every tap of the
string against VOUT. nf stays the kit's, and its temperature terms, dQ and
the quadratic K(T) pass exactly through the three temperatures. The offsets
are taken at 25 C, where the trim is made. The tap line is fitted over the
64 taps, and tap_first is then set so that the chosen code has the
string's own ratio. The model then chooses the code at 25 C as the trim
bench does, and sweeps -40 to 125 C. The following table gives every
parameter with its default and its value at typ in run R.

.. list-table::
   :header-rows: 1
   :widths: 18 44 18 20

   * - Parameter
     - Meaning
     - Default
     - typ, run R
   * - ratio
     - emitter area ratio of Q2 to Q1
     - 8
     - 8
   * - area_error
     - dQ, error of that ratio, with the mirror's ratio error
     - 0
     - 1.125 %
   * - nf, tnom
     - emission coefficient at tnom, the kit's
     - 1.018, 27 C
     - 1.018, 27 C
   * - tnf
     - linear temperature term of n
     - 1.5e-4 /K
     - 168.3e-6 /K
   * - tnf2
     - quadratic temperature term of n
     - 0
     - 0.017e-6 /K²
   * - core_gain, tref
     - K0, (I3/I1)(R2/R1) at tref
     - 4.386, 25 C
     - 4.3599, 25 C
   * - gain_tc1
     - linear temperature term of K
     - 0
     - -172.3e-6 /K
   * - gain_tc2
     - quadratic temperature term of K
     - 0
     - 0.056e-6 /K²
   * - core_offset
     - VOS_core, loop amplifier offset at the ΔVBE node
     - 0
     - 0.064 mV
   * - buffer_offset
     - VOS_buffer, at the buffer input
     - 0
     - 0.084 mV
   * - tap_first
     - R_below / R_total at code 0
     - 0.41667
     - 0.41708
   * - tap_step
     - fall of R_below / R_total per code
     - 5.09e-4
     - 5.328e-4
   * - rout
     - output resistance
     - 1 Ω
     - default
   * - tau
     - time constant of the output
     - 0.11 µs
     - default
   * - idd
     - supply current
     - 113 µA
     - default

The kit's VBIC card gives tnf = 1.5e-4 /K. The pair in the macro rises
faster, because the base current and the collector-substrate leakage of
the low-density Q2 devices add to the card's own term, and a model with the
card's term alone read 2.46 mV under the macro at 125 C. The temperature
terms are therefore read from the pair. rout, tau and idd are not set by
the bench. tau is the time constant of the buffer loop's lowest unity
crossing (1.45 MHz at slow_hot), idd is the supply_current figure, and
rout is a nominal 1 Ω. The model's transient response has not been
compared with the transistors, so it suits the DC value of VOUT and not the
kick.

The model and the macro, swept at the model's code (32 at typ) in 10 C
steps, agree within 0.429 mV in run R (model_agreement). Most of the
difference lies at 125 C, where the buffer offset has grown from 0.084 mV
at 25 C to 0.203 mV and the model keeps its 25 C value.

At each of the 40 mismatch samples at typ, the same bench takes the
sample's parameters from its own draw and reports the model's error after
the 25 C trim over -40 to 125 C. The mean plus three sigma is 2.10 C
(model_trim_error, limit 2.5 C), the worst sample reads 1.80 C, and the
chosen codes run from 14 to 48. The buffer offset spreads from -1.89 mV to
2.44 mV over the samples (σ 0.90 mV), the loop amplifier offset from
-0.34 mV to 0.83 mV (σ 0.27 mV), and dQ from -2.70 % to 4.32 %
(σ 1.56 %). The loop amplifier offset's spread grew from σ 0.14 mV in the
release run before the leakage devices and the repaired cascode; its
cause has not been traced. The curve of section 10 shows every sample.

A planted fault checks that the model row sees a circuit slip: MP2, one
device of the buffer's input pair, is drawn at w = 16 µm against 20 µm.
The model bench then read a buffer offset of -11.86 mV at typ, chose code
63 and gave 5.34 C after the trim, and over the population the mean plus
three sigma rose to 11.2 C, so model_trim_error fails.

9. Checks not met or not run
----------------------------

The following items are not met or were not run.

- The macro's area is an estimate (section 7), because only the core is
  drawn. The start-up, the buffer and the trim network are simulated as
  schematics with estimated wire loads.
- The model's transient response (rout, tau) is not compared with the
  transistors (section 8).
- The rejection of supply ripple has not been simulated (section 6.3).

10. Curves
----------

The curves below are drawn by scripts/plots.py (``make plots``) from the
run folder of run R, build/signoff/sasket. The macro curves come from the
transistor macro with the PTAT core extracted, and the trim population from
the Verilog-A model.

.. figure:: plots/transfer.png

   VOUT over temperature at code 32 and its deviation from each corner's
   least-squares line, extracted core.

.. figure:: plots/trim_population.png

   Error after the 25 C trim over temperature for each of the 40 mismatch
   samples at typ, Verilog-A model with each sample's block parameters.

.. figure:: plots/kick.png

   VOUT as the discharged 4 pF capacitor is connected, and its distance
   from the final value, extracted core.

.. figure:: plots/powerup.png

   VDD and VOUT during and after the 10 µs supply ramp, extracted core.

.. figure:: plots/loop_gain.png

   Buffer loop gain with the sampling switch open and closed, extracted
   core.
