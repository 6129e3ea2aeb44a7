Sasket design review
====================

1. Findings on the plan
-----------------------

The plan was reviewed before design work by readers who had only the
requirements and the plan, and who worked concrete cases through it. Each
finding below was fixed in the plan, and the last column gives the test or
run that covers it with that run's result. Results are schematic, from one
whole ``signoff run signoff/sasket.toml`` or from ``make block-runs``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 24 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - 1
     - M3's drain at VPTAT and M1, M2 at VBE: a drain gap falling from
       0.60 V to 0.17 V costs -1.57 C at 125 C after the trim.
     - blocks trim_error
     - regulated cascode on M3 (auxiliary amplifier and series PMOS)
     - ``make block-runs`` m3_drain: VDS(M3) - VDS(M1) stays within
       -12.2 to -13.3 mV at typ, a span of 1.1 mV (1.2 mV slow_cold,
       1.7 mV fast_hot)
   * - 2
     - M3's threshold mismatch left out; 3σ reaches 2.62 C at 125 C.
     - blocks trim_error, model_trim_error
     - M1 to M3 in strong inversion at 384 µm² each; loop pair of
       1296 µm² each
     - ``make block-runs`` offsets, 12 samples at typ: σ of the loop
       amplifier offset 0.26 mV, buffer 0.86 mV, M2 and M3 current ratios
       0.13 % and 0.12 %, ΔVBE 3.99 mV. trim_error is missed (see 2.1)
   * - 3
     - Buffer pair gm1 near 58 µS with Cm1 = 0.5 pF crosses at 7.4 MHz
       with 18 degrees left.
     - blocks phase_margin
     - tail near 3 µA, Cm1 = Cm2 = 1 pF
     - phase_margin met at every corner, worst 56.3 deg at fast_hot;
       loop_ugf worst 1.37 MHz at slow_hot
   * - 4
     - A 35 µA output stage at 125 C puts the output pole near 6 MHz.
     - erodes phase_margin at slow_hot
     - PTAT output sink of about 45 µA at 25 C
     - phase_margin 59.2 deg at slow_hot; supply_current 106.1 µA at typ
   * - 5
     - FB pole and slow NMOS mirror loads leave 36 to 40 degrees.
     - blocks phase_margin
     - 0.13 pF from OUT to FB, mirror loads of 8 µm² in strong inversion
     - ``make block-runs`` mirror_pole: 14.4 MHz at typ, 11.8 MHz at
       slow_hot
   * - 6
     - A diode-connected PMOS load of the loop amplifier leaves the pair
       out of saturation at slow_cold.
     - erodes margin below zero
     - wide mirror loads near weak inversion
     - ``make block-runs`` amp_headroom at slow_cold: VDS - VDSAT of the
       pair 25 mV and 11 mV; core_phase_margin 69.7 deg at slow_cold
   * - 7
     - Without the start-up pull-down the core stays dead, and benches
       compared 0 V with a dead operating point.
     - blocks powerup and startup
     - live reference from a nodeset on VBP; benches stop on a dead
       output, a low supply current or a ramp that started above 0.1 V
     - [[fault]] entries that remove the pull-down: against the startup
       row (a dead output is read against the live reference and fails the
       row), and against the powerup row, which is not judged yet because
       powerup is still missed at slow_hot
   * - 8
     - A kick that never closes, a dead core or a loop with no crossing
       each passed its row.
     - blocks kick_settling, supply_shift, supply_current,
       core_phase_margin
     - guards on droop, live output, supply current and unity crossing
     - pytest: tests of the measurements with a missing kick, a dead
       output, a dead supply current and a loop with no crossing, each of
       which fails as it must
   * - 9
     - Half a trim step and a parabolic bow were under-budgeted.
     - erodes margin
     - every term budgeted in degrees after the trim; least-squares fit
     - pytest: the fit of a known parabola; trim_error as in 2

2. Cases from the second review
-------------------------------

A second reading of the plan raised three cases. Each was checked with a
short run or by reading the benches.

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - #
     - Case
     - Resolution
     - Covered by, result
   * - 1
     - An underdamped DFC pair above the crossing can pass both the phase
       margin row and a kick error read at one instant.
     - The kick error is the largest deviation from the settled value
       between +2 µs and +4 µs, the stability bench takes the worst margin
       over every unity crossing, and a project row bounds the gain margin
       at 10 dB.
     - pytest: a 5 mV ring at 8 MHz is read at its envelope; kick worst
       0.009 mV, buffer_gain_margin worst 17.9 dB at fast_hot
   * - 2
     - The regulated cascode is a third feedback loop with no stability
       bench.
     - The core_loop bench also breaks the auxiliary amplifier output with
       a double-injection probe, and the project row aux_phase_margin
       requires 55 degrees at all five corners.
     - aux_phase_margin worst 71.4 deg at fast_cold
   * - 3
     - The linearity row is measured on the schematic core.
     - While the core was not drawn, the transfer bench printed the
       schematic deviation under another name and the row stayed open; the
       macro's benches now simulate the extracted core and the bench prints
       deviation_mv.
     - ``signoff run`` linearity with the core extracted, worst 0.764 mV at
       fast_hot; worst schematic deviation of the first circuit 0.90 mV at
       typ

2.1 Open after the review
~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's mismatch model gives each npn13G2 unit a 10 % area spread, so
σ(ΔVBE) is about 4 mV against the 0.15 mV of the loop amplifier, and the
untrimmed output spreads far beyond the ±4 % of the trim. trim_error was
missed in the first circuit for this cause. The revised core of section 3
closes it.

3. Findings on the revised core
-------------------------------

The first circuit and a few bare-kit runs were read before the corners were
closed, and the revised plan was read once more by a reviewer who had only
the requirements, the plan and the kit notes. Each finding below was fixed
in the plan and then in the circuit. Results named ``make block-runs`` come
from one run of that target on the schematic netlists; results named
``signoff run`` come from one whole ``signoff run signoff/sasket.toml`` with
the core extracted, from the clean-clone run of ``.ci/run`` named in the
README's results. Figures are the worst over the corners the row names.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 24 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - 10
     - Every npn13G2 instance has its own 10 % area spread, so a 1 + 8
       device pair spreads the gain by 4.2 % and trim_error read 25.7 C.
     - blocks trim_error
     - nine clusters of 36 devices (25 left 2.9σ of reach, design note 16)
     - ``make block-runs`` gain, 40 samples at typ: σ 1.11 %, worst
       -2.50 % and +2.15 %, mean +0.16 %, reach covered
       (4.08 % - 0.16 %) / 1.11 % = 3.5σ; trim_error 0.17 to 1.65 C in 32 of 36 samples of a whole run on
       the schematic core (the other four were still running when it was
       read), and 0.21 to 1.47 C in all 36 with the core extracted
   * - 11
     - The collector leakage bends ΔVBE at the hot end, 249 µV at 5 nA per
       device.
     - blocks linearity
     - I about 9.5 µA, 33 nA per Q2 device at 25 C
     - ``make block-runs`` dvbe: ΔVBE residual after the best quadratic
       29 µV at typ, 32 µV at slow_cold, 26 µV at fast_hot; linearity
       with the core extracted 0.656, 0.623 and 0.764 mV at typ,
       slow_cold and fast_hot
   * - 12
     - An rhigh correction moved the untrimmed gain by -1.45 % to +0.6 %
       over the resistor corners.
     - erodes the trim's reach
     - rsil section of 5.7 % of R1 (w = 1 µm, l = 47 µm)
     - ``make block-runs`` gain at 25 C and code 32: VOUT 594.85 mV at the
       slow corners, 596.39 mV at typ and 597.75 mV at the fast corners,
       inside 593.3 to 599.3 mV
   * - 13
     - DC sweeps at reltol 1e-4 step by tens of µV.
     - false linearity and trim figures
     - every sweep that feeds linearity or trim at reltol 1e-6, vntol 1e-9
     - the transfer at typ at both tolerances, recorded in design note 19
   * - 14
     - The amplifier starves while the core starts; 11.8 mV at slow_hot,
       a partly started state, 4 of 12 slow_cold trim samples lost.
     - blocks powerup
     - two-stage start-up (design note 15), amplifier tail lifted during
       the kick, 7 pF Miller capacitor in place of 20 pF; sweeps that run
       outwards from 25 C
     - ``signoff run`` with the core extracted: powerup worst 0.414 mV
       at slow_hot; startup from a 1 ms ramp, a zero-current start and VBP
       held at VDD, at 0 V and at the partly started level, at most
       0.231 mV at every corner, worst at slow_cold (design notes 24 and
       25); trim with no sample lost in all 36 samples; the start-up fault
       caught by powerup at four corners and by startup at all five
   * - 15
     - A large kick overshoots and rings although the small-signal margin
       is 56 to 63 degrees.
     - erodes kick_settling
     - settling time printed
     - kick: settle_us at most 0.50 µs at slow_hot, core extracted, at
       1 ns steps, in the clean-clone run (row 41)
   * - 16
     - Schematics typed out by a general writer cannot be read as circuits.
     - not reviewable
     - ptat_core, startup and dfc_buffer drawn with wires and instance
       arrays; the trim network typed out by its own script
     - the netlists of the drawn cells were compared device by device with
       those of the device lists they replace, and were equal; the
       schematics were read as rendered pictures
   * - 17
     - rhigh and rsil split leaves 0.39 C of coefficient spread.
     - blocks trim_error
     - the whole correction in rsil
     - as 12, and trim_error at its three corners
   * - 18
     - 36-device clusters at 8 µA put a Q2 device under 30 nA.
     - blocks trim_error or linearity
     - 36-device clusters only with I raised to about 9.5 µA; the buffer's
       bias mirrors narrowed so that its currents stay (design note 17)
     - as 10 and 11; supply_current 113.1 µA at typ
   * - 19
     - A degenerated pair multiplies the load's offset; the loop gain does
       not grow with I.
     - blocks trim_error
     - compensation sized from the VBP pole, gm1 lowered by the tail
       current alone (0.45 µA), loads keep their overdrive
     - ``signoff run`` core_phase_margin at least 64.2 deg at every corner
       with the core extracted; ``make block-runs``
       offsets, 12 samples at typ gave σ 0.25 mV for the loop amplifier,
       1.22 mV for the buffer, 0.12 % and 0.14 % for the M2 and M3 current
       ratios; amp_headroom at slow_cold left the pair 92 mV and 89 mV above
       saturation
   * - 20
     - No fixed current threshold releases at 80 % at every corner.
     - blocks powerup
     - a comparator on VB - VA with a 1.3 : 1 pair, tripping at
       -nUT ln 1.3, near 84 % of the current at every temperature
     - as 14
   * - 21
     - A pull-down that leaks under 1 nA passes only 0.34 µA at slow_cold.
     - blocks powerup
     - pull-down of tens of µA (w = 0.5 µm, l = 1 µm) while the core is
       dead
     - as 14, powerup at slow_cold and the start from VBP held at VDD

3.1 Corner crossings
~~~~~~~~~~~~~~~~~~~~

The shortest bench of each block was run once, outside CI, with
``make crossings`` (core extracted): core_loop for the core, powerup for the
start-up, stability for the buffer and transfer for the trim network and the
whole function. The crossings are slow MOS with fast passives and bipolars
at 1.08 V and -40 C, fast MOS at 1.08 V and 125 C with typical passives, and
typical MOS with wcs and with bcs passives.

The table below gives each crossing's figures from that one run. Every
block worked at every crossing, and no row of the specification was missed
there. The transfer's deviation at the slow-MOS, fast-passive, cold
crossing came within 0.03 mV of the linearity limit, which is judged at the
locked corners only.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Crossing
     - core_loop PM, UGF
     - powerup error
     - stability PM, UGF
     - transfer deviation, VOUT at 25 C
   * - ss, bcs, 1.08 V, -40 C
     - 63.3 deg, 72 kHz
     - 0.029 mV
     - 62.9 deg, 2.06 MHz
     - 0.970 mV, 597.55 mV
   * - ff, 1.08 V, 125 C
     - 65.5 deg, 69 kHz
     - 0.034 mV
     - 62.7 deg, 1.64 MHz
     - 0.794 mV, 596.24 mV
   * - tt, wcs, 1.20 V, 25 C
     - 67.1 deg, 59 kHz
     - 0.096 mV
     - 66.5 deg, 1.49 MHz
     - 0.615 mV, 595.18 mV
   * - tt, bcs, 1.20 V, 25 C
     - 63.9 deg, 78 kHz
     - 0.009 mV
     - 61.7 deg, 2.04 MHz
     - 0.768 mV, 597.90 mV

3.2 Open after the revision
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The operating points of the macro at reltol 1e-6 and the start-up bench's
held states, which stalled or fell back to transients with the core
extracted (design notes 20 and 23), are solved by the starts of design
notes 24 and 25, and every built row was met with the core extracted in
the run named above. The stretch row linearity_stretch (0.5 mV) is missed
at all three of its corners, worst 0.764 mV at fast_hot; it is a stretch
goal and not a limit. The Verilog-A model met model_agreement (0.429 mV)
and model_trim_error (1.51 C, mean plus three sigma of 40 samples) at typ
in one whole release run of the macro's configuration, after the miss that
design note 26 records.

4. Findings on the signed-off macro
-----------------------------------

The signed-off macro was read again as a whole: its circuits and benches,
its drawn core and extraction, and its model and datasheet. The cases
below concern the circuit, the benches and the drawn core, and each was
fixed. Results named ``make block-runs`` come from single runs of that
target's benches on the schematic netlists; results named CI come from the
clean-clone run of ``.ci/run`` that the README's results name, with the
core extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 24 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - 22
     - Only the transfer and core posts rejected an operating point that
       fell back to a transient; a half-started point at slow_cold read
       331 mV where 466 mV is right.
     - a row judged on a false state
     - every post checks its log for the fallback; line, powerup, transfer
       and the dvbe block run are command benches that solve each point
       by the starts of solve()
     - tests/test_post.py (kick, current and core with a fallback log)
       and tests/test_benches.py (line, powerup and transfer with
       fallback replies), each of which must fail
   * - 23
     - The auxiliary amplifier's MA2 was 98.6 mV out of saturation at typ
       and M3's drain sat 24.5 to 32.0 mV above node A.
     - erodes linearity and trim margin
     - NMOS series device MC, inputs swapped, CA as a Miller capacitor
       from GAUX to C3 (design note 29)
     - ``make block-runs`` m3_drain at slow_cold, typ and fast_hot: MA2
       margin 273.4, 203.5 and 131.7 mV; M3's drain within 2.70 to 4.39,
       -1.13 to 0.03 and -4.56 to -3.38 mV of A; aux_phase_margin in CI
       at least 120.1 deg (fast_cold)
   * - 24
     - Start-up was never simulated with mismatch.
     - a start-up failure in silicon
     - the project's row startup_mismatch, the startup bench over 8
       fixed-seed samples at slow_cold and slow_hot
     - that row in CI: at most 0.357 mV (slow_cold, sample 2) and
       0.112 mV at slow_hot, every sample started
   * - 25
     - powerup was read at one instant, 3 µs from a failing reading.
     - passes on timing, not on margin
     - the largest error from 30 to 40 µs after the ramp starts; the
       tail boost was not kept after the release, because the window
       left more than half of the limit free
     - powerup in CI: 0.481 mV at slow_hot, 0.405 mV at slow_cold and at
       most 0.021 mV at the other corners; tests/test_measure.py and
       tests/test_benches.py with known windows
   * - 26
     - The fine trim units were a third contact, so codes 0 and 63
       drifted by about ±14 ppm/K.
     - erodes trim_error far from mid-code
     - fine units 8 × 2.405 µm (contact near 10 %) and a 0.16 pF capacitor
       from OUT to the middle tap (design note 27)
     - ``make block-runs`` trim_drift at codes 0, 32 and 63: +13.7, -0.4
       and -15.2 ppm/K before and +2.7, -0.4 and -3.6 ppm/K after at typ;
       +12.3, -3.3 and -19.7 before and +0.2, -3.3 and -7.0 after at
       fast_hot
   * - 32
     - No check looked at placement; R1 bunched at one end of its row
       passed DRC, LVS and extraction.
     - the matching clause unguarded
     - scripts/placement.py traces the matched groups, their dummies and
       their MIM cover from the GDS, as the placement bench of
       signoff/ptat_core.toml with rows of the project's own
     - the planted fault resistor_r1_bunched is caught by r_centroid
       (36.9 µm against 0.5 µm); every centroid distance reads 0 µm on
       the drawn core
   * - 33
     - CC covered all of Q1 and 22 % of Q2, and CA one Q2 device.
     - systematic ratio error, uneven coupling into A and B
     - CC, RZ and CA moved beside the array
     - q_mim_coverage and mim_coverage_spread read 0 in
       ``signoff run signoff/ptat_core.toml``
   * - 34
     - scripts/wide_spacing.py passed a cell with no metal.
     - a check that cannot fail on empty input
     - a cell with no metal, or with no place where a rule applies, ends
       with exit status 2
     - tests/test_layout_rules.py, two cells that must fail

4.1 Hot-end linearity
~~~~~~~~~~~~~~~~~~~~~

The stretch row linearity_stretch was missed at 0.764 mV at fast_hot. Two
rings of leakage-only npn13G2 devices on node A (160 devices) load Q1's
branch with collector-substrate leakage as Q2's devices load E2. Design
note 28 records the three counts tried. The block run dvbe (schematic)
put ΔVBE at 125 C 118.5 µV above the line through its 40 C and 100 C
values at typ and 113.4 µV at fast_hot before the change, and 85.0 µV at
typ and 83.2 µV at fast_hot with two rings (160 devices). The core now
carries 184 devices, and the CI run of the README's results met
linearity_stretch at all three corners: 0.341 mV at typ, 0.290 mV at
slow_cold and 0.472 mV at fast_hot.

5. Cases of the third and fourth rounds on the model, current, power-down and noise
-----------------------------------------------------------------------------------

The cases below were fixed in the circuit, the benches and the model.
Results named ``signoff sim`` come from single bench runs on these sources
with the core extracted unless stated; the clean-clone run of ``.ci/run``
named in the README's results judges every row at its corners.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 24 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - 27
     - The model's defaults were not the product (2.098 mV/K, 6.0 C after
       trim).
     - a failing part for the integrator
     - defaults generated into model/sasket_typ.vams and per-corner cards
       by scripts/model_params.py from a run folder
     - tests/test_model.py compiles the model and checks that its
       defaults meet function_typ and trim_error; the cards come from
       runs of the present circuit at every corner (datasheet, section 8)
   * - 28
     - The model ignored its supply and gave a valid VOUT at VDD = 0.
     - false readings in power sequencing
     - VOUT valid only above vdd_min through a smooth transition, the
       power-up time of the powerup bench, the supply current from VDD
       with the output's included, EN, and TRIM at the inverters'
       switching point
     - tests/test_model.py at VDD = 0, during a ramp, below the minimum
       supply and with EN low
   * - 29
     - The model's output was ideal at the sampling kick.
     - acquisition simulations wrong by about 200 times
     - an output stage with slew, source and sink limits fitted to the kick
       bench at each corner
     - model_kick_droop and model_kick_settling, within 20 % at every
       corner; with the cards refitted to kick runs at 1 ns steps, at most
       9.4 % (droop) and 4.9 % (settling), both at typ, core extracted, in
       the clean-clone run
   * - 30
     - Three compared points were exact by construction, and the offsets
       at -40 C and 125 C were dropped.
     - the model halved its own error
     - offsets as quadratics in temperature; model_agreement at -35, 5,
       30, 80, 105 and 120 C and at codes 0 and 63
     - model_agreement in the release run
   * - 31
     - Mean plus three sigma of a folded distribution understated the tail.
     - the trim statistic read low
     - the population bench draws 4,000 parameter sets from the samples'
       spreads and reads the 99.865th percentile
     - model_population_trim_error at typ, slow_cold and fast_hot; 1.60 C
       at slow_cold with spreads from 40 samples of the present circuit, in
       the clean-clone run
   * - 36
     - A 30 µA class-A output would take the worst phase margin to 51°.
     - blocks phase_margin
     - a push-pull output, MNO driven from a mirror leg of the second stage
       at about 19 µA (design note 34)
     - supply_current_budget, 83.8 µA at typ; phase_margin 61.8° at
       fast_hot and 66.4° to 70.7° at the other corners, core extracted, in
       the clean-clone run
   * - 38
     - No bench woke the macro from its off state.
     - a wake-up row that fails at the slow corners
     - the power bench takes EN low for 100 µs and high again
     - wake_up at every corner; 0.0004 mV at 30 µs and 0.062 mV at 20 µs
       at typ in the clean-clone run
   * - 40
     - VOUT carried 0.90 mV rms, 0.45 C a sample.
     - a reading needs 20 averaged samples
     - the loop amplifier's loads at lower gm, CF on VPTAT, and the
       buffer's rebalanced second stage (design notes 34 and 35)
     - output_noise, 0.415 mV at typ from 10 Hz to 10 MHz, core extracted,
       in the clean-clone run, with 6.42 µV/√Hz at 10 Hz and 1.05 µV/√Hz
       at 1 kHz

6. Case found on the push-pull buffer
-------------------------------------

The case below was found on the signed-off macro after the fourth round,
and its rows are judged in the clean-clone run named in the README's
results.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 24 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 41
     - With the switch open the output oscillated near 20 MHz: the D3
       mirror's pole sat at the inner loop's crossing.
     - blocks powerup, wake_up, kick_settling
     - D3 mirror at 0.5 µm, Cm2 = Cm1 (design note 43)
     - output_ring, powerup with the switch open, kick_settling_codes
