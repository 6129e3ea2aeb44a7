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
The EN pin powers the macro down. Sasket has no clock, and its only logic is
the pair of kit inverters that buffer EN.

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
   * - EN
     - digital input
     - high turns the macro on, low powers it down with VOUT pulled to VSS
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
   * - EN
     - 0 V or VDD, high for every figure of section 4 except the power
       rows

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
over the row's corners. The table's figures come from one clean-clone run
of ``.ci/run`` on these sources:

- Run R is its whole ``signoff run signoff/sasket.toml``, whose spec check
  took 1511 s on 8 cores. Every macro bench in it simulated the PTAT core
  extracted from its drawn layout, with the start-up, buffer and trim
  network as schematics, and the model bench set the model's parameters
  from operating points of that macro (section 8).
- Run C is its whole ``signoff run signoff/ptat_core.toml`` on the GDS
  that ``make layout`` writes.

Benches that sweep temperature run at typ, slow_cold and fast_hot, and the
others at all five corners (typ, slow_cold, slow_hot, fast_cold and
fast_hot), which Architecture, section 5 describes. startup_mismatch runs
at slow_cold and slow_hot only, and kick_settling_codes at slow_cold and
fast_cold only.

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
     - 1.9958 mV/K
     - 1.9958 mV/K
     - typ
     - extracted core
     - R
     - met
   * - function_corners, VOUT at 25 C, code 32
     - 575 to 620 mV
     - 596.41 mV
     - 595.02 mV and 597.45 mV
     - slow_cold and fast_hot
     - extracted core
     - R
     - met
   * - linearity, deviation from the best-fit line over -40 to 125 C
     - ≤ 1.0 mV
     - 0.247 mV
     - 0.330 mV
     - fast_hot
     - extracted core
     - R
     - met
   * - linearity_stretch, the same deviation (stretch)
     - ≤ 0.5 mV
     - 0.247 mV
     - 0.330 mV
     - fast_hot
     - extracted core
     - R
     - met
   * - trim_error, after a one-point trim at 25 C, 12 samples a corner
     - ≤ 2.5 C
     - 1.07 C
     - 1.52 C
     - slow_cold, sample 4
     - extracted core
     - R
     - met
   * - untrimmed_error, at code 32, 12 samples a corner (reported)
     - none
     - 13.07 C
     - 13.98 C (least 0.23 C)
     - fast_hot, sample 4
     - extracted core
     - R
     - reported
   * - loop_ugf, buffer loop unity crossing
     - ≥ 1 MHz
     - 1.35 MHz
     - 1.13 MHz
     - slow_hot
     - extracted core
     - R
     - met
   * - phase_margin, buffer loop
     - ≥ 55 deg
     - 68.0 deg
     - 61.8 deg
     - fast_hot
     - extracted core
     - R
     - met
   * - buffer_gain_margin, buffer loop (project row)
     - ≥ 10 dB
     - 23.9 dB
     - 20.4 dB
     - fast_hot
     - extracted core
     - R
     - met
   * - kick_settling, VOUT error 2 µs after the sampling kick, code 32
     - ≤ 1 mV
     - 0.0071 mV
     - 0.0071 mV
     - typ
     - extracted core
     - R
     - met
   * - kick_settling_codes, the same at codes 0, 48 and 63 (project row)
     - ≤ 1 mV
     - none
     - 0.0067 mV
     - slow_cold, code 48
     - extracted core
     - R
     - met
   * - output_ring, VOUT peak to peak 2 to 3.5 µs after 5 fC, switch open (project row)
     - ≤ 1 mV
     - 0.00016 mV
     - 0.00016 mV
     - typ
     - extracted core
     - R
     - met
   * - supply_shift, VOUT across 1.08 to 1.32 V at -40, 25 and 125 C
     - ≤ 2 mV
     - 0.246 mV
     - 0.383 mV
     - slow_cold, 25 C
     - extracted core
     - R
     - met
   * - powerup, largest VOUT error 20 to 30 µs after a 10 µs supply ramp, worse of the switch closed and open
     - ≤ 1 mV
     - 0.0065 mV
     - 0.105 mV
     - slow_hot
     - extracted core
     - R
     - met
   * - supply_current, settled, code 32, load connected
     - ≤ 120 µA
     - 83.84 µA
     - 83.84 µA
     - typ
     - extracted core
     - R
     - met
   * - core_phase_margin, PTAT core loop
     - ≥ 55 deg
     - 69.6 deg
     - 67.3 deg
     - fast_hot
     - extracted core
     - R
     - met
   * - aux_phase_margin, regulated-cascode loop (project row)
     - ≥ 55 deg
     - 97.4 deg
     - 95.1 deg
     - slow_cold
     - extracted core
     - R
     - met
   * - startup, VOUT error after a slow ramp and from each held state
     - ≤ 1 mV
     - 0.0006 mV
     - 0.017 mV
     - slow_cold
     - extracted core
     - R
     - met
   * - startup_mismatch, the same with 8 mismatch samples (project row)
     - ≤ 1 mV
     - none
     - 0.044 mV
     - slow_cold, sample 6
     - extracted core
     - R
     - met
   * - core_slope, VPTAT slope of the core alone (project row)
     - 0.768 to 0.832 mV/K
     - 0.7975 mV/K
     - 0.7951 mV/K
     - slow_cold
     - extracted core
     - C
     - met
   * - model_agreement, model against the transistors over -40 to 125 C
     - ≤ 1.0 mV
     - 0.124 mV
     - 0.124 mV
     - typ only
     - model and extracted core
     - R
     - met
   * - model_trim_error, mean plus 3σ after trim, 40 samples
     - ≤ 2.5 C
     - 1.07 C
     - 1.07 C
     - typ only
     - model
     - R
     - met
   * - core_area, PTAT core bounding box (reported)
     - none
     - 69,687 µm²
     - 69,687 µm²
     - none
     - layout
     - R
     - reported

In run R the trim error was at most 1.07 C at typ, 1.52 C at slow_cold and
1.02 C at fast_hot, and no sample was lost at any corner. The untrimmed
error spans the 36 samples of all three corners. The drawn core's bounding
box is given in section 7.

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
shares at once, and VOUT drops by up to VOUT × 4/14 (170 mV at 25 C,
229 mV at 125 C) before the buffer restores it. The output stage sources
the recovery current. The kick bench closes the switch at code 32 and
integrates with the trapezoidal rule at 1 ns steps, which resolve the
output's inner loop. In run R VOUT fell by 116 mV (slow_cold) to 216 mV
(fast_hot) within 9 ns, overshot its final value by 19 mV (slow_hot) to
44 mV (fast_hot) 19 ns to 45 ns after the switch closed, and settled to
within 1 mV in 0.21 µs (fast_cold) to 0.50 µs (slow_hot). Its error at
2 µs was at most 0.0071 mV (typ), and at codes 0, 48 and 63 at slow_cold
and fast_cold at most 0.0067 mV (the kick_settling_codes row). At the cold
corners VOUT crosses its final value three times within 61 ns before the
slower tail.

Between samples the switch is open and VOUT carries the 10 pF alone. The
ring bench (benches/ring.py) puts 5 fC into VOUT in that state, and the
output_ring row bounds VOUT's peak to peak 2 to 3.5 µs later at 1 mV at
every corner. In run R it read at most 0.00016 mV (typ).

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
bounds the DC effect of VDD on VOUT. The noise bench also sweeps 1 V of
ripple on VDD at the settled point with the switch closed, and at typ
(extracted core, single run with ``signoff sim``) VOUT rejects it by
56.4 dB at 1 kHz and 13.2 dB at 1 MHz. Ripple near the buffer's crossing
therefore reaches VOUT almost in full, and the supply must be quiet in the
ADC's sampling window.

VOUT is valid from 20 µs after the end of a 10 µs supply ramp (the powerup
row, which takes the largest error from 20 to 30 µs after the ramp's end,
with the sampling switch closed and open). Before then it can lie well
away from its final value, 541 mV against a final 467.5 mV at fast_cold
8.8 µs into the ramp in run R, so readings taken during power-up must be
discarded.

6.4 Power-down and wake-up
~~~~~~~~~~~~~~~~~~~~~~~~~~

EN low takes VBP to VDD, which stops every current mirrored from it, holds
the start-up's detector and kick off, takes the bias nodes of the loop
amplifier and the buffer to their off rails and the output devices' gates
off, and pulls VOUT to VSS through an NMOS switch. The ADC then reads a
defined zero and the feedback string carries no current. The power bench
(benches/power.py) drives EN through 1 kΩ, holds it low for 100 µs and
takes it high again. The table below gives its figures at typ, extracted
core, from a single run with ``signoff sim``. The rows off_discharge and
wake_up hold at every corner, off_current at typ, and the fast_hot figure
is printed beside it.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Figure
     - typ
     - Limit of the project
   * - VOUT 10 µs after EN falls
     - 0.0038 mV
     - at most 5 mV
   * - Supply current 100 µs after EN falls
     - 11.8 nA
     - at most 100 nA
   * - Largest VOUT error 30 µs to 40 µs after EN rises
     - 0.0004 mV
     - at most 1 mV
   * - Largest VOUT error 20 µs to 40 µs after EN rises (goal)
     - 0.062 mV
     - at most 1 mV

Over the five corners (the same sources, one run a corner) VOUT lies at
most 0.275 mV 10 µs after EN falls (fast_hot), the wake-up error from
30 µs is at most 0.017 mV (slow_cold), and from 20 µs it is 1.97 mV at
slow_cold and at most 0.90 mV at the other corners, so the goal is missed
at slow_cold. The supply current with EN low is 889 nA at fast_hot.

The power bench in sign-off holds the sampling switch closed and steps by
up to 100 ns. ``make resolved-wake`` runs the same bench with the switch
open, so that VOUT carries the 10 pF alone, on the trapezoidal rule at
1 ns steps, which resolve the output's inner loop; it takes 20 to 45
minutes a corner and runs outside sign-off. In its run on these sources
(extracted core, one run a corner) the wake-up error from 30 µs was at
most 0.0165 mV (slow_cold) and from 20 µs 1.94 mV at slow_cold and at most
0.90 mV at the other corners, VOUT lay at most 0.270 mV 10 µs after EN fell
(fast_hot), and the supply current with EN low was 11.8 nA at typ and
904 nA at fast_hot.

The wake-up starts from the state 100 µs after EN fell, because fresh
operating points with EN low failed in the simulator at the slow corners
(every node floats on leakage). VOUT must not be sampled within 30 µs after
EN rises.

6.5 Digital inputs
~~~~~~~~~~~~~~~~~~

EN and the six TRIM pins drive only the gates of kit inverters (EN) and of
the trim network's inverters and switches (TRIM), and they draw no DC
current. The inverters switch near half of VDD: the model bench reads
50.5 % of VDD for EN and 51.9 % for the trim inverters (schematic, typ).
None of the inputs has a pull resistor, so a floating pin is undefined. A
floating EN leaves the inverters' input at an unknown level, where they can
draw shoot-through current and leave the macro in neither state, and a
floating TRIM5 can move VOUT by about 4 %. Every pin must be tied or
driven.

6.6 Reading the temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the one-point trim of section 5.2 the temperature is read from VOUT
as

::

    T = VOUT / (2.0 mV/K) - 273.15 C

with no other constant. The trim makes VOUT equal 596.3 mV at 25 C at one
point, and the remaining error over -40 C to 125 C is the trim_error row
of section 4. The ADC's reference enters the reading directly, so an ADC
reference error of 0.1 % reads as 0.3 C at 25 C.

6.7 Output noise
~~~~~~~~~~~~~~~~

A single ADC sample of VOUT sees the macro's whole noise band. The noise
bench (benches/noise.py) runs a .noise of the settled macro with the
sampling switch closed from 10 Hz to 10 MHz. At typ (extracted core, run
R) it reads 0.415 mV rms over the band (the project's row output_noise, at
most 0.5 mV), which is 0.21 C rms a sample, with 6.42 µV/√Hz at 10 Hz and
1.05 µV/√Hz at 1 kHz. The core gives
0.34 mV of it, the buffer 0.23 mV and the trim network 0.10 mV (schematic
runs of each block's design, before the buffer's first-stage mirror was
widened). Averaging N samples spread over more than
the noise's correlation time divides the white part by √N, but not the
1/f part.

6.8 ADC interface
~~~~~~~~~~~~~~~~~

The ADC's sampling capacitor must be discharged to 0 V before each sample
(section 6.1), and the switch must stay closed at least 2 µs before the
sample is taken, which the kick_settling row verifies at every corner.
In run R VOUT settled to 1 mV in 0.21 µs to 0.50 µs, so 2 µs leaves a
margin of four times the slowest corner.
Besides the 10 pF of the load, VOUT carries about 2.8 pF inside the macro
(the Miller capacitor Cm1 of 2.5 pF, 0.13 pF to FB and 0.16 pF to the
middle tap, plus the drains of the output devices and of the off switch),
counted from the schematic and not simulated.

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
``pre_osdi``) and has the pins VDD, VSS, VOUT, EN and TRIM0 to TRIM5 in
that order. It computes the output as follows, with temperatures in kelvin,
dT taken from tnom for n(T) and from tref for the other terms, and q(x)
standing for x (1 + tc1 dT + tc2 dT²) with each term's own coefficients::

    ΔVBE  = n(T) · kT/q · ln(8 · (1 + dQ)),  n(T) = nf (1 + tnf dT + tnf2 dT²)
    VPTAT = q(K0) · (ΔVBE + q(VOS_core))
    VOUT  = (VPTAT + q(VOS_buffer)) / tap(code),  tap(code) = q(tap_first) - code · q(tap_step)

The value is reached through a first-order power-up state with the time
constant tau_on that the powerup bench gives, and only above the minimum
supply vdd_min, through a smooth transition. A buffer loop of unity
frequency ugf, slew limit and output resistance rout drives VOUT from VDD
and into VSS with separate current limits, fitted to the kick bench at each
corner, so the model reproduces the droop and the settling of the sampling
kick. The supply current is drawn from VDD and includes the current the
output delivers. EN and the TRIM pins switch at their inverters' measured
points, and EN low pulls VOUT to VSS and draws idd_off.

The defaults in model/sasket_typ.vams and the cards model/corners/CORNER.spice
are written by scripts/model_params.py (``make model-params``) from a run
folder of the model, kick and powerup benches, and each file's first line
names the run it was written from. The model bench (benches/model.py)
takes its parameters from operating points of the transistor macro, core
extracted, at the corner and mismatch draw that it runs in, with the
offsets as quadratics in temperature. model_agreement compares model and
macro at points that did not set the parameters (-35, 5, 30, 80, 105 and
120 C at the chosen code, and codes 0 and 63 at -35 C and 120 C).

The trim statistics are carried over a larger population by the
population bench (benches/population.py): 4,000 parameter sets drawn with
a fixed seed from the spreads of the transistor samples (model/spreads.txt,
generated with the cards), at typ, slow_cold and fast_hot. Its row
model_population_trim_error bounds the 99.865th percentile of the error
after trim at 2.5 C. The kick bench runs the model's kick beside the
transistors' at every corner, and the rows model_kick_droop and
model_kick_settling hold the model's droop and settling time within 20 %
of the transistors'.

The cards committed with these sources were fitted by
``make model-params`` to ``signoff sim`` runs of the present circuit with
the core extracted: the model bench at every corner and with 40 mismatch
samples at typ (the spreads), the kick bench at every corner on the
trapezoidal rule at 1 ns steps, and the powerup bench at every corner. In
run R the model's kick droop lay within 4.7 % (slow_cold) to 9.4 % (typ)
of the transistors' and its settling time within 0.5 % (fast_hot) to 4.9 %
(typ), and the population bench read 1.41 C at typ and fast_hot and
1.60 C at slow_cold. The model's overshoot is fitted only loosely: 32.7 mV
against the transistors' 19.2 mV at slow_hot, within 5 % at the other
corners, and the model does not reproduce the transistors' short ring in
the first 60 ns at the cold corners.

A planted fault checks that the model row sees a circuit slip: MP2, one
device of the buffer's input pair, is drawn narrower than MP1, which gives
about 12 mV of buffer offset at typ, and model_trim_error must fail.

9. Checks not met or not run
----------------------------

The following items are not met or were not run.

- The macro's area is an estimate (section 7), because only the core is
  drawn. The start-up, the buffer and the trim network are simulated as
  schematics with estimated wire loads.
- The start-up draws 1.44 µA against its 0.5 µA budget (Design notes,
  note 33).
- The wake-up goal, VOUT within 1 mV 20 µs after EN rises, is missed at
  slow_cold: 1.97 mV with the switch closed in run R and 1.94 mV with it
  open (``make resolved-wake``). The wake_up row, read from 30 µs, is met.
- The supply current with EN low is 893 nA at fast_hot in run R, against
  the 100 nA that the off_current row sets at typ; it is printed and gates
  nothing.
- The wake-up with the sampling switch open at 1 ns steps is not part of
  sign-off, because it takes 20 to 45 minutes a corner; its results are
  those of section 6.4.
- The auxiliary loop's phase margin reads 95° to 105° because its loop
  gain rises in phase from 0° at low frequency, and the reading has not
  been reviewed for such a loop (signoff/pending).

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

   VOUT as the discharged 4 pF capacitor is connected at code 32, and its
   distance from the final value, extracted core, trapezoidal rule at 1 ns
   steps.

.. figure:: plots/powerup.png

   VDD and VOUT during and after the 10 µs supply ramp with the sampling
   switch closed, extracted core; with it open VOUT differs by at most
   0.0002 mV from 31 µs on.

.. figure:: plots/loop_gain.png

   Buffer loop gain with the sampling switch open and closed, extracted
   core.
