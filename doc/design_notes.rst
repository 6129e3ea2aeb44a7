Sasket design notes
===================

Each note below records a failure met while the transistors were designed,
with its cause and its fix. Notes 1 to 11 belong to the first circuit and
notes 12 onwards to the revised core with its drawn layout. Figures come from
single-bench runs of ``signoff sim`` on the schematic netlists at the corner
named, or from plain ngspice runs of the same netlists, unless stated
otherwise.

1. Non-PTAT ΔVBE of the kit's bipolar model
-------------------------------------------

A 1:8 pair of npn13G2 units forced with equal currents gave ΔVBE of 42.33 mV
at -40 C, 54.70 mV at 25 C and 74.27 mV at 125 C (typ). After a 25 C trim
this leaves +6.7 C of error at 125 C and -2.4 C at -40 C. The cause is the
kit's VBIC card, whose forward emission coefficient rises with temperature
(nf = 1.018, tnf = 1.5e-4 per K), so ΔVBE = nf(T)·UT·ln 8 grows faster than T.
R2 was changed to 32 core units in series with one rhigh resistor of about
11 kΩ, whose negative temperature coefficient makes R2/R1 fall by the same
1.5e-4 per K. VPTAT/T then stays within ±0.06 % from -40 C to 125 C (typ).

2. Buffer first stage out of saturation at 125 C
------------------------------------------------

With the input pair's wells tied to their sources, the pair's VSG was so
low that MP1 had 81 mV across it at 120 C, and the buffer offset grew to
13.5 mV. The wells were tied to VDD, and the body effect lifts VSG by about
70 mV.

3. Systematic offset of the buffer's second stage
-------------------------------------------------

The stage-two sink (l = 2 µm, 0.8 V drain) carried 39 % more than its 0.3 V
bias diode, and V1 sat 47 mV above the mirror diode. The sink was given its
own long diode (l = 8 µm), equal finger widths and an input device equal to
the mirror load. The offset fell to 0.07 mV at 25 C and 0.16 mV at 120 C.

4. Core loop unstable
---------------------

The first compensation (0.6 pF Miller capacitor, 1.5 µA second stage) left
-55 degrees at 0.26 MHz. Eight mirror-sized gates on VBP made about 37 pF and
put the output pole near 0.1 MHz. The bias mirrors of the buffer, the
amplifiers and the start-up replica were shrunk to short units (l = 6 µm),
the second stage was raised to 4.5 µA, and the Miller capacitor became
20 pF with a 13 kΩ nulling resistor.

5. Positive feedback through the amplifier bias
-----------------------------------------------

The second-stage sink was biased from VBP through M4 and the NMOS diode, so
a rise of VBP cut the sink and raised VBP further. With the bias path cut in
a trial deck the margin was 67 degrees, with it -36 degrees. The sink now
mirrors the other side of stage one (MP9 and MN9), so the second stage is
push-pull and takes no bias from VBP.

6. False state with the amplifier holding VBP high
--------------------------------------------------

During a 10 µs ramp the core came up, overshot and then stayed off with VBP
at 1.19 V. Node B had floated 0.26 V above node A on leakage, so the
amplifier drove VBP high with its whole output device while the start-up
pull-down of a few µA could not win. MP8, gated by VBP, now sits in the
source of the output devices, so a dead core cannot hold VBP high.

7. Start-up kick released too early or held too long
----------------------------------------------------

With a four-device stacked sink the kick let go at a few percent of the core
current, the loop then slewed through its 20 pF and the powerup error was
10 mV at typ. With three devices and a quarter replica the sink beat the
replica at -40 C and 1.32 V, the kick came on in normal operation and VOUT
moved 17.7 mV across the supply. The replica is now half a short unit, the
sink two devices, and the pull-down only a few µA, which the second stage
absorbs if the kick lingers. The window is narrow and must be confirmed at
every corner.

8. Trim range against the bipolar area mismatch
-----------------------------------------------

The kit's mismatch model gives every npn13G2 unit a 10 % area spread. With
one Q1 unit and eight Q2 units, σ(ΔVBE) is about 2.7 mV, 5 % of ΔVBE, so the
untrimmed gain spread is far beyond the ±4 % of the trim. In the first
12-sample trim run at typ, the samples inside the reach trimmed to within
0.6 C, while those outside it kept errors up to 26 C. This is not fixed. The
specification fixes both the trim range and the 3 by 3 array, so the row is
listed as unmet with this cause.

9. Second DC state at -40 C
---------------------------

A temperature sweep that started from the 25 C solution of another code
landed at 308 mV instead of 466 mV at -40 C in one mismatch sample. Each
sweep of the trim bench now starts from the live nodeset, as the transfer
bench does. The second solution itself shows that the core has a partly
started DC state at cold, which is open until the start-up is analysed over
the corners.

10. A dead reading stopped the bench instead of failing the row
---------------------------------------------------------------

With the start-up pull-down removed, the core stayed dead at slow_cold, and
the startup bench stopped on its guard, so sign-off saw an error and not a
failed row. The guards now stop a bench only when its stimulus is invalid
(a live reference that is itself dead, a ramp that did not start below
0.1 V). A dead output is read against the live reference, and its error of
the whole output fails the row.

11. Slow start at slow_hot
--------------------------

At slow_hot the loop amplifier's bias scales with the core current, so the
amplifier is starved while the core starts, and the 20 pF Miller capacitor
slews slowly. A VDD-gated floor in the amplifier tail was tried in three
sizes, each in a single powerup run at slow_hot and a transfer run at
slow_cold. With w = 0.15 µm and l = 40 µm the powerup error is 11.8 mV and
slow_cold is unchanged. With w = 0.2 µm and l = 24 µm it falls to 3.2 mV,
but the slow_cold deviation rises to 1.56 mV. With w = 0.3 µm and l = 20 µm
it falls to 0.36 mV, but at slow_cold the floor takes the pair's drain
headroom, the amplifier leaves regulation and the operating point fails. The
smallest floor is kept, and powerup stays missed at slow_hot.

12. Core loop margin of the revised amplifier
---------------------------------------------

With 25-device clusters, a 5 pF Miller capacitor, a 9.7 kΩ nulling resistor
and a 0.6 µA first-stage tail, the core loop crossed at 0.115 MHz with 50.2
degrees at typ. A 39 kΩ nulling resistor moved the zero into the left
half-plane and gave 57.1 degrees, but fast_cold and fast_hot stayed at 54.3
to 54.7 degrees. A 0.45 µA tail lowered the crossing and the mirror pole
together and gained only 2 degrees, and smaller first-stage loads lost
margin. The Miller capacitor was raised to 7 pF with a 40 kΩ nulling
resistor, which gave 62.9 to 65.6 degrees at the five corners with the
crossing between 49 and 77 kHz.

13. Start-up limit cycle with a hard pull-down
----------------------------------------------

The first start-up of the revised core pulled VBP down with tens of µA until
a comparator on VB - VA released at 84 % of the core current. During the
10 µs ramp at typ the core current overshot far past its final value before
the release took effect, the amplifier's Miller integrator wound up, VBP
rose until the current fell below the threshold again, and the start-up
fired again every 1.5 to 2 µs. A hysteresis branch in the comparator stopped
the cycle but made the operating point fail to converge at slow_cold, where
ngspice fell back to a transient operating point that held a partly started
state of 36 % current. The hysteresis was removed and the start-up split in
two (note 15).

14. Lifted amplifier tail oscillating at fast_hot
-------------------------------------------------

Lifting the loop amplifier's tail with an NMOS of w = 2 µm and l = 4 µm
during the kick added more than ten times the tail current. The lifted loop
then had far less phase margin than the normal one, and at fast_hot the
core oscillated between the kicked and released states for the whole
powerup run (504 mV error). The lift device was cut to w = 0.3 µm and
l = 10 µm, about 2 µA.

15. Two-stage start-up
----------------------

The start-up now has a dead-core detector, which pulls VBP down with tens
of µA only while the core's own bias mirror carries almost nothing, and a
comparator on VB - VA, which lifts the amplifier tail until the core
reaches 84 % of its final current. With the pull-down released early and
the lift easing the amplifier's slew, powerup was met at every corner, worst
0.46 mV at slow_hot in a single run of each corner.

16. Reach of the trim with 25-device clusters
---------------------------------------------

A 40-sample mismatch run at typ of the 25-device core gave an untrimmed gain
spread of σ 1.39 %, with ΔVBE alone at 1.19 %, so the trim's reach of
-4.08 % covered only 2.9σ. The clusters were raised to 36 devices (6 by 6)
and the core current to about 9.5 µA, with the resistor unit shortened from
6 µm to 5 µm so that R1 and R2 keep their four and 37 units. The same run
then gave σ 1.13 % and a coverage of 3.53σ.

17. Buffer current and the hot-end bow
--------------------------------------

The buffer's bias mirrors follow VBP, so the larger core current of note 16
raised every buffer current by 19 %. The supply current rose to 126.9 µA at
typ and the transfer's deviation from its fitted line rose from 0.62 mV to
0.92 mV, almost all of it at 125 C. The buffer's bias devices were narrowed
by the same ratio, which restored 113.1 µA and 0.66 mV.

18. Operating points that fail at reltol 1e-6
---------------------------------------------

With a nodeset on the kick net beside the one on VBP, 3 of 40 mismatch
samples at typ failed their operating point at reltol 1e-6 or fell back to a
transient operating point, one of which held 473 mV where 596 mV is right.
Without the extra nodeset all 40 converged by dynamic gmin stepping. Every
bench now sets only the nodeset on VBP.

19. Solver tolerance of the transfer
------------------------------------

The typical-corner transfer of the final macro, core extracted, was run once
at reltol 1e-4 and once at 1e-6, each as one operating point per
temperature. The first circuit's DC sweep had stepped by 73 µV between 35 C
and 40 C at 1e-4. Solved point by point from the live nodeset, the two
tolerances gave the same figures to the printed digits, a deviation from
the fitted line of 0.656 mV, a slope of 2.0003 mV/K and VOUT at 25 C of
596.394 mV, and no point differed by more than 1 µV. The benches keep
1e-6.

20. Convergence of the extracted core
-------------------------------------

On the extracted core, a DC temperature sweep at reltol 1e-6 solved its
first point without the nodeset on VBP, and at typ that point failed every
stepping method at 25 C and fell back to a transient operating point, as
did a single operating point solved without noopiter. With noopiter an
operating point from the nodeset converged at every temperature tried. The
transfer and trim benches therefore solve one operating point per
temperature with noopiter, and stop on any transient fallback. This costs
time: about 4 s per point, with some points near 55 C taking minutes, so
the trim bench takes the ends and the trim point for the untrimmed error
and 10 C steps for the error after the trim.

21. Self-heating of the extracted bipolars
------------------------------------------

The extraction carries each npn13G2's geometry but not the schematic's
selft=0, so the 400 extracted devices ran with the kit's self-heating
network. ngspice then reported a temperature-limiting function receiving
NaN, and a temperature sweep of the extracted macro stalled where the same
sweep with selft=0 finished in 30 s. `make extracted` now puts selft=0 on
every extracted npn13G2 (scripts/extracted_netlist.py), and the
configurations name that netlist with their `extracted` key.

22. Device order and the operating point
----------------------------------------

The first drawing of ptat_core netlisted its devices in another order than
the device list it replaced. The transfer's operating point then failed and
the run reached signoff's 30 minute limit, while the same devices in the
list's order converged in 85 s with the same result to 0.2 µV. The drawn
schematics keep the list's device order.

23. The whole macro with the core extracted
-------------------------------------------

One clean-clone run of the macro's configuration with the extracted core
met linearity, function, trim_error in 35 of 36 samples, powerup and the
kick at their corners, but several operating points did not converge: the
start-up bench's state with VBP held at VDD (typ and two other corners), the
buffer's loop-gain operating point at slow_cold, where a plain Newton start
landed at 347 mV, and at fast_hot, one trim operating point at fast_hot
that fell back to a transient after 20 minutes, and the supply sweep at
slow_cold, -40 C. Single runs after noopiter was added to the loop-gain and
start-up sessions, a reset before every trim operating point, and one
operating point per supply in the line bench mended the supply sweep at
slow_cold, -40 C (0.454 mV), but not the held start-up state at typ nor the
buffer loop at fast_hot. The failed trim sample was not run again with the
extracted core. The macro's configuration therefore simulates the
schematic core, linearity stays open, and the extracted macro is listed in
signoff/pending.

24. Pivots, held states and the cold ramp
-----------------------------------------

The failures of note 23 were run one at a time with the core extracted.
The held start-up state, the buffer's loop-gain operating point at fast_hot
and the typical held state met "singular matrix" in gmin stepping on
resistor-string and compensation nodes, while the same held deck with the
extracted coupling capacitors deleted converged: the capacitors, open in
DC, change the sparse matrix's pattern and with it the pivots that the
solver picks at its default pivrel of 1e-3. With pivrel 0.1 in the macro's
options the loop-gain point at fast_hot (60.2 deg) and the typical held
state converged. The held-VDD point at slow_cold still failed, because with
VBP at VDD the strings carry only junction leakage and the point is nearly
singular. The start-up bench therefore starts each held state from zero
node voltages (uic) with VBP on its level, holds it for 5 µs and judges the
hold by VBP just before the release, not at the first step, where the
supply charging the mirror gates pulls VBP 0.45 V off for a nanosecond.
The 1 ms ramp at fast_cold, which stopped on "timestep too small" at 467 µs
on the schematic core as well, finished with abstol 1e-15 A and chgtol
1e-17 C in the start-up transients, a thousand times below ngspice's
defaults, as the core passes through picoampere currents while it starts;
a 0.2 µs step limit also finished it, and the trapezoidal method did not.
Single runs with the extracted core then met startup at typ (0.0097 mV),
slow_cold (0.156 mV), fast_cold and slow_hot, stability at slow_cold and
fast_hot, core_loop at slow_cold, the supply sweep at typ and slow_cold
(0.454 mV), powerup at slow_hot (0.414 mV), the kick at slow_cold and two
trim samples at each of typ, slow_cold and fast_hot. The start-up fault
failed startup at typ, slow_hot and fast_cold (held-VDD error 585, 781 and
461 mV) and powerup at slow_hot (775 mV).

25. Starts of an operating point
--------------------------------

The first clean-clone run of `.ci/run` with the extracted core in the
macro's configuration (1802 s) met every built row except two that gave no
value. The loop-gain benches reset the circuit before each AC analysis, and
a reset drops option commands, so the AC's operating point ran without
noopiter: plain Newton went to NaN at fast_hot in the core loop. One trim
operating point of typ sample 5 (25 C, code 38) failed gmin and source
stepping with noopiter and fell back to a transient, while plain Newton
followed by ngspice's own stepping converged.

sasket.bench.solve was added: it starts an operating point afresh after a
reset, sets the options again, and on a failure or a transient fallback
tries the next start. With gmin stepping first and plain Newton second, the
second clean-clone run met trim_error in all 36 samples (worst 1.47 C at
fast_hot, sample 11) and the core loop at four corners, but the core loop's
operating points at typ, gmin stepping from the live nodeset, ran past
signoff's 30-minute limit. The same operating point solved by source
stepping alone (noopiter with gminsteps 0) took under a second, as did the
auxiliary loop's at fast_cold, which had taken 15 minutes: source stepping
ramps every source from zero, as a slow power-up does, and the start-up
carries the core along. The starts are now source stepping, gmin stepping
and plain Newton, in that order. At reltol 1e-6, source stepping failed in
every trim point tried, so the trim bench starts from gmin stepping, and
the start-up bench's solution from the zero-current guess does too, since
source stepping would not start from that guess. Single runs then met the
core loop at all five corners (worst 64.2 deg at fast_cold) and startup at
typ (0.044 mV).

A third clean-clone run, stopped after 27 minutes, showed the buffer loop's
operating point at fast_hot still running after 15 minutes: source
stepping failed there, and ngspice then ran its transient operating point,
which it tries after failed stepping and which the benches reject anyway.
Run alone, that source stepping failed in 23 s and gmin stepping then
converged in 2 s. Every session of the command benches now deselects the
transient operating point (optran with a zero step), so a failed start
ends at once and the next is tried. Single runs then met stability at
fast_hot (60.2 deg), the core loop at typ, startup at fast_hot (0.028 mV)
and two trim samples at fast_hot.

A clean-clone run of `.ci/run` with an empty HOME then passed in 1339 s,
every macro bench simulating the extracted core, with startup at most
0.117 mV. The start-up bench on the schematic core at fast_cold, whose ramp
had stopped before note 24, then read 0.031 mV in a single run. The held
states, which start with uic and have no operating point, were then taken
out of solve(), whose starts only repeated them; held at VDD, slow_cold
read 0.231 mV in place of 0.117 mV, the slow tail of the recovery read
30 µs after the release on another time-step path. The final clean-clone
run passed in 1498 s, with startup at most 0.231 mV.

26. Model's ΔVBE from the kit's temperature term alone
-------------------------------------------------------

The first Verilog-A model took the emission coefficient and its temperature
term from the kit's VBIC card (nf = 1.018, tnf = 1.5e-4 per K) and only the
ratio error from the pair's ΔVBE at 25 C. Against the macro at typ, core
extracted and code 32, it read 0.64 mV high at -40 C and 2.46 mV low at
125 C, against the model_agreement limit of 1 mV. The pair in the macro gave
ΔVBE 47 µV under the model's at -40 C and 190 µV over it at 125 C, because
the base current and the collector-substrate leakage of the low-density Q2
devices add to the card's own term. The emission coefficient at tnom stays
the kit's, and the model bench now takes the linear and quadratic
temperature terms from the pair's ΔVBE at -40, 25 and 125 C of the same run
(170.8 ppm/K at typ against the card's 150). The model bench at typ then
read 0.429 mV of agreement, most of it at 125 C, where the buffer offset has
grown from 0.084 mV at 25 C to 0.203 mV and the model keeps its 25 C value.

27. Phase margin lost to wide fine trim units
---------------------------------------------

The fine trim units were 2.3 × 0.5 µm of rppd, a third of whose 87 Ω was
contact, so the network's gain drifted by +13.7 ppm/K at code 0 and
-15.2 ppm/K at code 63 (typ, ``make block-runs`` trim_drift). Units of
8 × 2.405 µm keep the 87 Ω at 25 C with the contact near 10 %, and brought
the drift to +2.7 and -3.6 ppm/K. The wider units hold about 0.23 pF of
substrate capacitance in the middle of the string, and stability at
fast_hot (core extracted, other cells schematic) fell from 60.2 to
56.7 deg, with 10 µm wide units to 54.9 deg. A capacitor of 0.16 pF
(cap_cmim, 10.3 × 10.3 µm) from OUT to the middle tap T32 balances the
string's capacitance as CF balances FB, and single stability runs then
gave 62.1 deg at fast_hot and 63.7 to 69.9 deg at the other four corners.

28. Hot-end linearity and leakage devices on node A
---------------------------------------------------

The release run missed the stretch row linearity_stretch at fast_hot with
0.764 mV against 0.5 mV. The block run dvbe (schematic core) put ΔVBE
113.4 µV above the line through its 40 C and 100 C values at 125 C at
fast_hot and 118.5 µV at typ, about half of it from collector-substrate
leakage: each of Q2's 288 devices leaks into the substrate at 33 to 42 nA of
device current, and Q1's branch carried only its own 36 devices' leakage.
Leakage-only npn13G2 devices, with collector, base and emitter on node A,
load Q1's branch as Q2's devices load E2. Four counts were tried, each in
single transfer runs with the core extracted:

- The 76 ring dummies on A, at no area: 0.514 mV at typ, 0.468 mV at
  slow_cold and 0.636 mV at fast_hot. dvbe read 99.1 µV at fast_hot.
- A second ring, 160 devices: 0.358 mV at typ, 0.297 mV at slow_cold and
  0.494 mV at fast_hot. The plain transfer deck lost one of its 34
  operating points at fast_hot (15 C) to a transient, where plain Newton
  from the live nodeset converged at once, so the transfer bench became a
  command bench that solves every point by the starts of solve().
- A third ring, 252 devices, cancels the first-order term, but neither the
  schematic nor the extracted macro found a DC state: gmin stepping ran
  for over 16 minutes at the first temperature of the transfer, and the
  core bench fell back to a transient at every corner.

The repair of the regulated cascode (note 29) then took fast_hot from
0.494 mV to 0.513 mV with 160 devices (typ 0.385 mV, slow_cold 0.339 mV,
in a clean-clone CI run that was stopped before its end). The cause was
not isolated; the old PMOS series device's well on C3, which leaked part of
M3's current into the substrate at the hot end, is the likely one. Six more
devices centred on each side of a third ring, 184 in all, gave 0.472 mV at
fast_hot in a single transfer run, with the 24 added devices appended to
the extracted netlist of the two-ring core before they were drawn, and the
core bench found its DC state at all three of its corners. The core
keeps these 184 devices, the smallest count tried that met the row with
the repaired cascode. It grew from 42,097 µm² to 66,817 µm², with CC and
CA moved off the array (design review, section 4). A scratch deck also put
the buffer's offset 49 µV above the same kind of line at 125 C
(fast_hot), the second lever of the plan, which was not needed.

29. Regulated cascode out of saturation
---------------------------------------

The auxiliary amplifier of M3's regulated cascode had its input device MA2
98.6 mV out of saturation at typ and 111.3 mV at slow_cold, and M3's drain
sat 24.5 to 32.0 mV above node A (``make block-runs`` m3_drain, schematic).
With a PMOS series device, MA2's drain lies one VSG of MC below node C3,
and the kit's long NMOS gives only about 0.30 V of VGS - VDSAT against the
0.40 V that MC needs at 4 µA at slow_cold, so no sizing of the pair or of MC
reaches a margin. A PMOS pair has no headroom between A and VDD at
1.08 V. MC became an NMOS (1.2/0.13 µm, body at VSS), so the amplifier's
output sits at VPTAT plus its VGS, 0.67 to 0.88 V. The loop's sign
changed, so MA1 now senses C3 and MA2 senses A, and CA (20 × 20 µm) became
a Miller capacitor from GAUX to C3, because C3 is the high-impedance node.
The kit's NMOS gm/gds stays near 55 to 80 at 0.2 µA whatever the length,
so a 0.4 V difference between DA1 and GAUX left C3 7 to 8 mV below A at
fast_hot; the mirror MA3 and MA4 (2.5/8 µm) and a short, narrow MC centre
DA1 on GAUX. The tail MA5 was already in triode at the hot end of
slow_cold (-138 mV), and now runs at 0.25 µA with at least 40 mV of margin.
At 0.5 µA the right-half-plane zero gm(MC)/CA lay near the crossing, and a
20 nA step into C3 undershot by 12 % at typ; at 0.25 µA it undershot by
2.6 % at typ and 3.4 % at fast_hot (a scratch deck, not a bench of the
project). m3_drain then gave MA2 at least 131.7 mV of margin and M3's drain
within -4.56 to +4.39 mV of A over the three corners.

30. Failed source stepping held up the whole run
------------------------------------------------

The first clean-clone CI run with 160 leakage devices was stopped after
48 minutes, with the line bench at typ and 25 C at its seventh supply
point after 20 minutes and one start-up mismatch sample at slow_cold
11 minutes into its live operating point. Source stepping, the first start
of solve(), failed in 42 of the 116 line points and 15 of the 33 core-loop
points finished by then, each failure costing minutes before gmin stepping
from the live nodeset solved the point. gmin stepping is now the first
start, plain Newton the second and source stepping the last, as the trim
and transfer benches already began. The same line run then took 57 s.

31. Wider spread of the model's error after trim
------------------------------------------------

With the leakage devices, the repaired cascode and the new trim units, the
model bench's mean plus three sigma over its 40 samples at typ rose from
1.51 C to 2.10 C (limit 2.5 C), while its worst sample fell from 1.86 C to
1.80 C and the transistor trim_error stayed at most 1.53 C over its 36
samples. The σ of the core offset that the bench reads from each sample
doubled, from 0.14 mV to 0.27 mV, and the buffer offset's fell from
0.97 mV to 0.90 mV. The cause of the wider core offset has not been
traced; the auxiliary amplifier's new input pair (2 × 20 µm each) is the
first suspect, because its offset now sets C3 against A where the old
cascode barely regulated.

In the next clean-clone run, with loops starting from source stepping, one
trim sample at slow_cold took 28.4 minutes against signoff's default limit
of 30 minutes for one run, each of its 30 operating points at reltol 1e-6
taking about a minute with the 184 leakage devices, and the kick's
transient at fast_cold had taken 21 minutes in the run before. The trim and
kick benches therefore allow a run an hour (``minutes = 60``); no figure or
row changed.

32. Sparse-solver fill-in on the gmin-stepped operating point
-------------------------------------------------------------

The first power-down run at typ (schematic) did not finish its operating
point in 15 minutes. The same deck in batch mode took 217 s for 1020
gmin-stepping iterations, 178 s of it in matrix factoring, where the same
deck with ENABLE tied to SUP took 7 s for the same iterations. The
start-up's new EN switches hit the same trap in the powerup bench at
slow_cold, whose operating point ran past 300 s. A reorder under pivrel 0.1
had chosen pivots with a large fill-in. With ``klu`` in the simulator
options the two points took 9 s and 6 s, and powerup at slow_cold read
0.330 mV (schematic) against 0.325 mV before the switches.

33. A slower start-up comparator left the core partly started
-------------------------------------------------------------

Three attempts to bring the start-up from 1.44 µA to its 0.5 µA budget
failed powerup at slow_cold on the schematic. Cutting the bias branch MS6
to 0.7/10 µm and the tail MS5 to 3/8 µm (0.42 µA) left VOUT near 320 mV
for 20 µs after the ramp (129.9 mV error). After a kick the core
overshoots and then falls into a slow, partly started state with VB 13 mV
below VA and VPTAT at 0.13 V, from which it escapes by itself in about
6 µs at 1.44 µA and in over 20 µs here. A weaker MPK (0.5/6 µm), which made
the comparator catch that state, and a narrower MS2 (ratio 1.15) each gave
a kick that held the core in it or a relaxation of kicks and overshoots
(343 mV and 315 mV). The comparator currents were restored, and the EN
switches alone were added. The start-up stays at 1.44 µA until the core's
recovery from a kick is faster.

34. Push-pull buffer
--------------------

The class-A sink of 55 µA was replaced by an NMOS output MNO driven from a
quarter-size leg of the second stage's mirror (MP6 into the diode MN6), so
MNO runs at about 19 µA and tracks VBP's PTAT current. The design failures
on the way, all schematic runs:

- The DFC stage as a 1:8 replica of the push-pull output took typ to 49°,
  and at 1/60 of it the inner pole pair lost its damping (+0.9 dB at
  18.8 MHz at fast_cold). About 1/30 (MP5 2/0.3 µm, MN5 1.4/0.5 µm) gives
  61° at fast_cold.
- The V2 pull-up switch at l = 0.13 µm failed every source step at
  fast_hot. It is 0.5 µm long, which also cuts its leakage.
- The tail raised to 4.8 µA on the old 1/8 µm loads put MN2's VGS at
  0.66 V at slow_hot and took MP2 out of saturation (56 dB, 0.72 MHz). The
  loads were scaled with the tail (2/8 µm at 6.4 µA) and MN3 drawn as two
  load units.
- Cm1 at 2.9 pF crossed at 0.96 MHz at slow_hot; 2.5 pF gives 1.10 MHz.
- MNO at 13 µA read 54.4° at fast_hot; MN6 at 5.5 µm (MNO 19 µA) gives
  56.1°, and 4.5 µm already gives 25 µA because of the DIBL at 0.5 µm.
- After the rebalance the bias mirror MB and MNB reached 157 µV and 109 µV
  at VOUT. A 1.9 pF capacitor on NB (pole near 0.8 MHz) brings MB to 60 µV.

35. Loop amplifier noise
------------------------

The loads MP5/MP6 went from 24/12 µm to 16/24 µm, the tail from 0.45 to
0.68 µA, and a 20 pF capacitor CF on VPTAT forms a pole near 130 kHz with
R2, which filters M3 and R2 too. The failures, schematic unless named:

- MP9 mirrors MP5, so the lower-gm loads alone set the second stage at
  4.5 µA. MP7/MP9 were sized at the loads' current density (22/4 µm).
- Loads of 16/32 µm left the input pair 20 mV from saturation at
  slow_cold; 16/24 µm leave 35 mV.
- A longer pair (18/72 µm) gave headroom but lost gm, and the core's share
  rose to 392 µV. Degenerating the loads with 270 kΩ gave 443 µV, because
  the slower mirror raised the pair's and tail's noise. Neither was kept.
- CC as two parallel MIM units left the -40 C operating point at
  slow_cold unsolved from the live nodeset on the schematic and the
  extraction alike, so CC is one 74.9 µm MIM (8.4 pF).

36. Power-down switches of the core
-----------------------------------

- One 155 × 86 µm CF and an 83.6 µm CC broke the kit's MIM area rule
  (5625 µm² a device). CF is three bridged units and CC 74.9 µm, with
  TopMetal1 bridges 2.0 µm wide for its width rule.
- PMOS switches 1 µm wide shorted VDD to VBP in LVS, because below 1.2 µm
  source and drain share one strap column and the source must cross the
  drain strip. The switches are 1.5 µm wide.
- With EN low, MP10 leaked about 19 nA at fast_hot through MP9 into MN9.
  MPD takes D1 to VDD, so MP5, MP6 and MP9 are off, and the core alone
  drew 141 nA at fast_hot against 156 nA (scratch deck, schematic).

37. Model fit
-------------

- A two-pole output stage cannot match the droop and the settling time at
  once; with equal weights typ came out 9 % short and 25 % long. Settling
  is weighted six times, and slow_hot needed a second starting point.
- Supply sweeps downward through the core's collapse took over 10 minutes
  of CPU at 125 C at typ against 1 to 2 minutes at 25 C, so the minimum
  supply is swept at -40 C and 25 C in 20 mV steps and extrapolated to
  125 C.
- Mismatch sample 6 at typ had no operating point at -40 C (a singular
  matrix at the core's CZ) on the sparse solver.

38. Operating points of the new circuit
---------------------------------------

With the EN switches, the push-pull buffer and the core's CF, fresh
operating points at reltol 1e-6 failed at some temperatures of every
transfer sweep on the sparse solver (-35 C at typ on the schematic, -25 C
at fast_hot extracted). KLU as the only solver made it worse: 26 of the 36
trim samples and the typ sweep at 90 C failed, while KLU solved the points
that the sparse solver's fill-in made slow. The first start is therefore
gmin stepping on KLU and the later starts run on the sparse solver, which
solved the trim point at code 31 of a slow_cold sample in 12 s that KLU did
not. A temperature point that no start solves is tried again in a new
ngspice run of the same deck, and then by a two-point DC sweep from the
nearest solved temperature, whose second point starts from the first.

One sweep point at a time, with these fallbacks, took over a minute a
point in the first clean-clone run (typ, extracted), about 50 minutes for
one corner's 34 points. The sweep now runs as one DC sweep of temperature,
each point starting from the one before, and took 63 s at typ for the
whole transfer bench. The point-by-point path is kept for a sweep that
fails.

39. Buffer input pair out of saturation at the hot end
------------------------------------------------------

supply_shift failed at fast_hot, 125 C: 2.03 mV against 2 mV in the
clean-clone sign-off, where the release before the push-pull output gave
0.49 mV, and linearity at fast_hot had fallen to 0.93 mV. VOUT fell with
the supply while VPTAT rose 0.15 mV, so the buffer's own offset moved. At
1.08 V and 125 C the first stage's NMOS mirror (MN1, MN2, 2/8 µm at 4.7 µA)
sat at VGS 0.53 V, which left MP1 0.145 V of VDS against a saturation
voltage of 0.170 V: the input pair was in triode, the first stage's gain
was about 11, and its systematic offset went from 1.6 mV at 1.08 V to
0.8 mV at 1.32 V. The mirror is now 6/8 µm in two fingers and MN3 12/8 µm
in four, the same two units to one; VGS falls to 0.34 V and MP1 keeps
0.35 V of VDS. On a scratch deck of the buffer and trim network alone
(ideal VPTAT and VBP, schematic, fast_hot 125 C) VOUT moved 0.34 mV across
1.08 to 1.32 V against 2.35 mV, and the line bench on the macro (core
extracted, fast_hot) gives 0.093 mV at 125 C. The same fault bent the
transfer at the hot end: the transfer bench (core extracted) gives 0.237 mV
at typ and 0.340 mV at fast_hot against 0.531 and 0.933 mV.

40. Starts that grind
---------------------

In the clean-clone sign-off one trim sample's operating point ran for over
20 minutes, and five of the model bench's forty samples gave no value, the
first of them for an operating point that no start solved. The second start was plain Newton on the sparse solver; plain Newton
never converged on these decks (ngspice names the MOS model's noise node
as singular), so ngspice fell through to its own gmin and source stepping
on the sparse solver, which ground for minutes where KLU had failed in
20 s. Each start now runs one method: KLU's gmin stepping from its default
factor, then in steps of 3 (code 63 of trim sample 4 at typ in 7 s, code 21
of sample 2 in 13 s, both points where the first start failed), then in
steps of 2 (the 25 C point of model sample 17 at typ in 8 s, where the
sparse solver also failed), then the sparse solver's gmin stepping (14 s
on both trim points), then source stepping. A point of the model bench at
-40 or 125 C that no start solves is stepped from 25 C by a DC sweep of
temperature in 5 C steps. Of the model bench's forty samples at typ, four
had no operating point on the first three starts: three at 125 C, which
the sweep from 25 C solved, and sample 17 at 25 C, which the steps of 2
solved (scratch reruns of those samples with the bench).

41. The start-up ramp on KLU
----------------------------

In the clean-clone sign-off five of the sixteen start-up runs with
mismatch did not finish in 30 minutes. The ramp of slow_hot sample 3 on
KLU ran through the first 800 µs in 58 s and then for over 30 minutes as
the supply rose through the macro's minimum (0.85 to 1 V), where Newton
took tens of iterations a time point; the trapezoidal rule ran over 10
minutes and a 1e12 Ω shunt on every node over 4 minutes before they were
stopped. On the sparse solver the whole ramp took 45 s (3,759 iterations;
slow_hot sample 1 took 23,871 on KLU). Tolerances cost as much: a thousand
times below ngspice's default abstol and chgtol, sample 1's ramp ran for
over 24 minutes on KLU, against 168 s a hundred times below, but a hundred
times below, slow_cold sample 2 stopped on "timestep too small" at 910 µs.
The start-up transients run on the sparse solver, with KLU as the ramp's
second start, a hundred times below the defaults and a thousand times
below after a stop.

42. CI time
-----------

The first clean-clone run of these sources passed every row and fault in
3628 s, 28 s over the project's 60 minutes. The trim bench spent 5,122 of
its 6,622 CPU seconds in temperature sweeps, and the sweep of the
untrimmed code, which needs only -40, 25 and 125 C, stepped by 5 C to keep
one grid. Each side of a sweep from 25 C now takes the largest step that
reaches its points, up to 25 C above 25 C and 5 C below: on trim sample 1
at typ the hot side of that sweep took 16.5 s against 43.8 s for the 5 C
sweep of the trimmed code, and the sample printed the same error_c and
untrimmed_error_c as in the clean-clone run. The transfer and trimmed
sweeps keep their 5 C steps, because their points lie 5 C apart. The next
clean-clone run took 3258 s, with the rows in 2036 s against 2417 s, and
printed the same figure for every row.

43. Output oscillation with the sampling switch open
----------------------------------------------------

With the sampling switch open, so that VOUT carried the 10 pF load alone,
the macro oscillated near 19 to 24 MHz at typ, slow_cold and fast_cold. The
closed-loop output impedance at VOUT (1 A of AC into VOUT, no loop broken,
a scratch deck of the macro with the core extracted) peaked at 21.2 MHz
at typ with its phase rising by 213° from half to twice that frequency,
the mark of a pole pair in the right half plane; slow_cold gave +211° and
fast_cold +207°. The ring bench, run on the old buffer, read 56.4 mV peak
to peak at typ, the kick at fast_cold and code 32 left 0.98 mV at 2 µs,
the kick at slow_cold and code 63 never settled within its record, and
the power-up with the switch open at slow_cold read 21.5 mV, each with the
trapezoidal rule at 1 ns steps (scratch runs of the project's benches).

The pair belongs to the inner loop of the nested compensation, Cm1 from OUT
back to V1 around the second stage and the output stage. Holding D3 at AC
ground removed it and holding VN did not, so the loop's slow pole was the
mirror at D3: MP3, MP4 and MP6 at l = 2 µm put 22 µm² of gate on D3, and
their pole came near the inner loop's crossing. A larger load capacitance
lowers that crossing, which is why 14 pF (the switch closed) damped the
pair at code 32 and the benches, which held the switch closed, passed.

The stability bench breaks only the outer loop at VOUT, and a Bode margin
at one break assumes that the rest of the loop is stable. Gear's rule at
5 to 100 ns steps damped the 20 MHz mode numerically, so the transients
showed no ring: on the same kick deck at fast_cold, gear at 5 ns read
0.0024 mV at 2 µs where the trapezoidal rule at 1 ns read 0.98 mV. The kick
bench starts from a DC point with the switch open, which an unstable
equilibrium satisfies as well as a stable one.

Attempts, scratch AC runs of the macro at the five corners:

- Cm2 raised to Cm1 alone changed nothing (+214° at typ).
- The DFC stage MP5 and MN5 at twice their width damped the pair (-107°
  at typ), but the phase margin at fast_hot fell from 61.5° to 57.6°.
- The D3 mirror at l = 1 µm, its widths halved, damped it at every corner,
  with the output impedance still peaking at 6.6 kΩ at fast_cold; at
  l = 0.7 µm the peak was 3.4 kΩ.

MP3, MP4 and MP6 are now 1/0.5, 1.5/0.5 and 0.25/0.5 µm in the same
finger counts, the same W/L at a sixteenth of the area, and Cm2 equals Cm1
at 2.5 pF (41 × 41 µm), as the specification's equal nested capacitors
ask. At every corner, at codes 0, 32 and 63 and in both switch states the
output impedance's phase now falls by 66° to 128° across its peak, which
is at most 2.66 kΩ (fast_cold, switch open). The stability bench gives
61.8° to 70.7° and 1.126 to 1.594 MHz, the noise bench 0.415 mV at typ
against 0.411 mV, and the operating point at typ 83.84 µA (core extracted).
The equal Cm2 moved the wake-up reading from 20 µs at slow_cold, a listed
miss, from 1.9669 to 1.9671 mV (scratch runs of the power bench).

The benches now show such a fault. The ring bench puts 5 fC into VOUT
with the switch open and bounds VOUT's peak to peak 2 to 3.5 µs later
(output_ring), the powerup bench takes the worse of the switch closed and
open, and the kick bench runs from 1 µs at codes 0, 48 and 63 as well at
slow_cold and fast_cold (kick_settling_codes), each on the trapezoidal rule
at 1 ns steps. The power bench's wake-up with the switch open at the same
steps takes 20 to 45 minutes a corner, so it is ``make resolved-wake``,
outside sign-off.

44. The model bench's EN-low point with the short D3 mirror
-----------------------------------------------------------

With the buffer of note 43 the model bench stopped at slow_cold and
slow_hot: no start solved the EN-low operating point, and the DC sweep of
EN from the live state that note 40 relies on stopped near EN = 0.6 V,
where the EN inverters switch, in sweeps of 20, 40 and 80 steps alike. The
bench on the sources before the change passed at slow_cold. The bench now
falls back to a transient from the live state in which EN falls at 1 us,
and reads VOUT and the supply current at 101 us, as the power bench does:
17 s at slow_cold, 0.66 µV and 2.83 nA against 0.38 µV and 2.91 nA before
the change.

45. CI time with the resolved transients
----------------------------------------

The first clean-clone run with the benches of note 43 passed every row and
fault in 4107 s, over the project's 60 minutes. Its spec check took
1779 s, but its faults took 2107 s: signoff reran the powerup bench of the
planted start-up fault at the five corners two at a time, each corner two
ramps of about 6 minutes at 1 ns steps in turn, and for the last half hour
six of the eight cores stood idle. The powerup bench now runs its two
ramps side by side, each in its own single-threaded ngspice, and the next
clean-clone run took 3025 s, with 1782 s of rows and 1060 s of faults and
the same figure for every row.
