Sizing AZ1
==========

``arnsize size targets/az1.yaml`` sizes AZ1, a PMOS-input folded-cascode OTA
with a low-voltage cascode mirror load, from the designer's choices in the
target file and the gm/ID tables. It prints every specification row at each
corner and input level with its predicted value and margin, then the headroom
of each device role, the noise share of each role and the miss list. It then
simulates the sized schematic in ngspice and holds it to the gate before
layout (section The gate before layout), and writes
design/az1/az1.sizes.yaml only when the gate is passed.
``arnsize views design/az1/az1.sizes.yaml`` then writes the schematic, the
symbol and the four sign-off testbenches.

The circuit
-----------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd
     - supply
     - 1.8 V nominal
   * - vss
     - supply
     - ground and substrate
   * - inp
     - input
     - non-inverting input
   * - inn
     - input
     - inverting input
   * - out
     - output
     - single-ended output, held by the benches at the target's output level
       (0.9 V for targets/az1.yaml)
   * - ibias
     - input
     - reference current of the sizes file (0.4 uA for targets/az1.yaml), sunk
       by the block from a source at vdd

Every bias comes from the reference. The reference flows through one sink
finger over one degeneration finger, connected as a diode, and its gate
voltage drives every nfet sink. Each bias branch carries one unit of the
reference current:

- a unit sink pulls the current out of a tail finger connected as a diode,
  which gives the tail's gate voltage;
- a tail finger feeds the NMOS cascode bias, a series stack of two long narrow
  nfet fingers over a degeneration finger, so that the folding node sits one
  degeneration drop plus the difference of two gate-source voltages above
  ground;
- a unit sink pulls the current out of a long narrow pfet connected as a diode,
  which gives the gate voltage of the PMOS cascodes.

The tail (17 units, 6.8 uA) feeds the input pair of pfet_01v8_lvt in its own
well. Each folding sink (10 units, 4.0 uA) is a moderate-inversion nfet_01v8
over a long nfet_01v8 in triode that shares its gate, and carries its input
device's 3.4 uA and a cascode branch of 0.6 uA. The input device on inn drives
the output side, so a rise of inp raises out. No resistor and no gain booster
is used.

Every finger is its own instance in the schematic, so that each draws its own
mismatch sample. A series stack of fingers is drawn as its fingers in series
with one gate.

The target file
---------------

The target names the limits file, the load, the output level, the input levels,
the crossings and its own gate before layout, and gives each device role its
model, finger width, length and one of current, gm/ID or current density. No
row of the specification is repeated in the target. Its gate block holds the
figures that the simulated schematic must meet before layout, each tighter
than the rows that it stands for (section The gate before layout).

.. list-table::
   :header-rows: 1

   * - Role
     - Choice in targets/az1.yaml
     - What the tool derives
   * - input_pair
     - L 6 um, 3.4 uA, gm/ID 15.45 /V at tt
     - 16 fingers of 10 um, rounded to an even count for the two rows
   * - tail
     - L 2 um, 6.8 uA
     - 17 unit fingers of 4 um
   * - sink
     - L 6 um, 4.0 uA
     - 10 unit fingers of 4 um, and a 0.6 uA cascode branch
   * - degeneration
     - L 12 um
     - one finger of 1 um under each sink finger
   * - nmos_cascode
     - L 4 um, 0.1 uA/um
     - 2 fingers of 4 um (0.075 uA/um once rounded)
   * - pmos_cascode
     - L 4 um, 0.05 uA/um
     - 3 fingers of 4 um
   * - mirror
     - L 2 um, 0.05 uA/um
     - 3 fingers of 4 um
   * - ncas_bias
     - L 6 um, 2 in series
     - one stack of 1 um fingers
   * - pcas_bias
     - L 12 um
     - one finger of 1 um

A target that is garbled, names a missing limits file or a kit that is not on
this machine, misses a choice or its gate, or asks for currents that are not
whole numbers of the reference stops the tool with a message and exit code 2.

Bench conditions
----------------

Every deck that simulates a sizing, the four sign-off testbenches, the gate's
decks and the prediction check's decks, is built from one circuit of sources,
load and servo, and takes three of its values from the files of the sizing,
never from the tool:

.. list-table::
   :header-rows: 1

   * - Condition
     - Deck line
     - Taken from
   * - reference current
     - ``iref vdd ibias``
     - ``reference_ua`` of the sizes file, which ``arnsize size`` copies from
       the target; a crossing's ``reference`` factor multiplies it
   * - load
     - ``cload out 0``
     - ``load_pf`` of the target
   * - output level
     - the servo's set point, the output's nodeset and the residual check
     - ``output_v`` of the target

The target is the one the sizes file names in its ``target`` key, or the one
given with ``--target`` to ``arnsize views`` and ``arnsize check``. The
prediction reads the same three values, so a prediction and its simulation
describe one circuit. A missing value, or one that is not above 0, stops the
tool with exit code 2 and a message that names the file and the key. For
targets/az1.yaml the values are 0.4 uA, 2 pF and 0.9 V, and the generated
testbenches were byte for byte those that the constants of earlier releases
wrote, until the noise sweep's start moved from 10 Hz to 0.1 Hz (see Noise
sweep below). The test case tests/cases/conditions/ (half the reference, 5 pF and
0.8 V) holds the decks and testbenches to the case's values in each place
where AZ1's stand, and two ngspice runs of the committed sizes at tt, vcm
0.3 V hold the simulation to a hand calculation: in the pytest run of
2026-12-23 half the reference gave 4.778 uA of supply against 9.561 uA
(ratio 0.4998, every branch being a mirror of the reference), and 4 pF gave a
UGB of 1.963 MHz against 3.674 MHz into 2 pF (ratio 0.534, within the
test's 10 percent of half, the hand calculation of gm over the load).

Noise sweep
-----------

The noise testbench sweeps from 0.1 Hz to 100 kHz at 20 points a decade. It
reads the white noise at 100 kHz and walks down from there to the 1/f corner,
where the input-referred density is sqrt(2) times its 100 kHz value. The
committed AZ1's corner lies at 2.59 to 4.84 kHz over the three corners and
both input levels (``signoff sim signoff/az1.toml noise --schematic``,
2026-12-23). The corner falls roughly as the inverse of the gate area of the
devices whose 1/f noise dominates, so a corner below 0.1 Hz would need some
26000 times AZ1's gate area, far beyond the area row. Where the density still
stays below the corner at 0.1 Hz, the testbench prints no ``corner_khz`` and
echoes a line that says so, and the prediction check and the gate then stop
as undecided instead of judging a row without its figure. In the tests, the
transconductor stand-in of tests/cases/benches/, whose only noise is the
thermal noise of its output resistor, prints that line, with a white noise
of 0.05758 nV/rtHz, within 0.1 percent of sqrt(4kT/R)/gm (pytest run of
2026-12-23). The prediction reads its noise over the
same span at 10 points a decade.

How the prediction works
------------------------

The tool solves the node voltages from the tables: the reference diode and its
degeneration drop, the bias diodes (a series stack finger by finger, its lower
fingers in triode), the folding nodes under the NMOS cascodes, the mirror gate
and the common source of the pair at each input level. Each of these is one
equation, the log of a finger's table current equal to the log of the current
it must carry, and the pair's current is one more unknown, held by the tail's
current read from the tables at the tail's own drain voltage. The tail is
read there because it comes near triode at the top of the input range, and
the other mirrors are taken as ideal. This matters because the cascode
branches carry what the input devices leave of the sinks' current, so a tail
2 percent short moves 0.07 uA into each 0.6 uA branch, about 11 percent more.

The whole network is solved by damped Newton steps, every corner and input
level at once, with the slopes of the log current along vgs, vds and vsb
taken from the tables' own splines. The first guess comes from a coarse
reading of each role's current against its gate voltage. A network that has
not settled in 60 steps is a failed prediction ("the bias did not settle"),
as is a finger outside its table or at a density outside the usable range at
its length (the error names the role, its length and the density).

Every table's bicubic splines are fitted when the table is opened, and the
tables of every corner are stacked, so that one read serves every finger of
every corner. The splines are those that SciPy's RectBivariateSpline fits,
with the same knots and coefficients, so a value differs from that fit only by
rounding (tests/test_spline.py).

The small-signal figures then come from one linear circuit of the whole OTA.
Every finger group of the schematic, bias legs included, becomes gm, gds and
gmb with its whole capacitance matrix, its junctions and its gate overlaps,
each read from the tables at the group's own bias, and a series stack keeps its inner node. inp
is driven, inn is held at its bias as the benches' servo holds it, the rails
are grounded and the target's load (2 pF for targets/az1.yaml) sits on out.
The node equations are solved over frequency with NumPy and SciPy, the six
circuits of a candidate together. A sweep of 40 points a decade finds the
crossing's grid step and the phase's branch. It is taken from the eigenvalues
of each circuit, since G + sC = (G + s0 C)(I + (s - s0) K) with
K = (G + s0 C)^-1 C, and where it disagrees with direct solves at every 50th
point by more than 1e-6 it is taken from the generalized Schur form instead.
The DC gain, the UGB and the phase at the UGB are each read from a direct
solve. The noise is carried to out through the same eigenvalues, checked
against direct solves at 1 Hz, 316 Hz and 100 kHz, and through direct solves
at every frequency where they disagree. The DC gain and the phase are read at
0.1 Hz and above,
as the ac bench reads them, the UGB is the first fall of the gain through
0 dB, and the output resistance is the impedance at out at 0.1 Hz with the
inputs held. Each device's white and 1/f drain noise is carried to out through
the same equations and referred to the input by the gain. The offset still
comes from each matched pair's threshold spread and transconductance.

The report lists the poles and zeros of the circuit below ten times the UGB at
each corner and input level. Many poles sit beside a zero of nearly the same
frequency, so they hardly touch the loop. At ss_hot, vcm 0.3 V the run of
``arnsize size targets/az1.yaml`` on 2026-12-23 shows the dominant pole at
92.4 Hz, and the poles at 148 kHz, 688 kHz, 1.53 MHz and -2.94 +/- j2.42 MHz
each beside a zero. What remains below the UGB's tenfold is a real pole at
5.23 MHz, a complex pair of poles at -2.95 +/- j7.75 MHz, a complex pair of
zeros at -0.215 +/- j11.2 MHz, a zero in the right half-plane at 12.8 MHz, and
poles from 10 to 23 MHz with their zeros beside them.

At the end of its report the tool prints the time to open the tables and the
CPU time of one candidate at tt, ss_hot and ff_cold at vcm 0.3 and 1.0 V, the
median over at least 50 candidates. Each candidate is the sizes with one
role's length stepped over the lengths of its table, role by role; a
candidate whose prediction fails is counted as tried and not timed. This is
the cost that a search over the designer's choices pays for each candidate.

.. list-table::
   :header-rows: 1

   * - Prediction
     - Run
     - CPU time
   * - the solver of nested root finds, six conditions one after another
     - ``.ci/run`` on two cores, 2026-12-23 (before this change)
     - 1641 ms for the six conditions
   * - the Newton solve and the stacked tables, six conditions together
     - ``arnsize size targets/az1.yaml`` on two cores, 2026-12-23
     - median 14.7 ms for one candidate, over 50 candidates predicted of 59
       tried; the tables opened in 15.6 s

The new solve is held to the old one by tests/test_bias_solve.py: at the six
points of the committed sizes every bias node lies within 0.5 mV of the old
solver's (largest difference 0.0013 mV) and every figure within 0.05 dB, 0.2
degrees or 0.5 percent, against a fixture of the old solver's values
(tests/fixtures/predict/old_solver.yaml, with its generator and the commit it
ran on). The report's rows, headroom, noise shares and miss list printed the
same as the old solver's in the CI run before this change, but for the last
digit of one ripple figure and of two poles and zeros. The time is process
CPU time and varies with the machine and its load: with four other cores busy
with the tests the same run took a median of 28.1 ms.

The gate before layout
----------------------

Before it writes sizes, ``arnsize size`` simulates the sized schematic (the
cell netlist of the sizes, the same instances that the xschem schematic
draws) with the sign-off benches' circuit. It runs one deck for each corner
and crossing at vcm 0.3 and 1.0 V, 26 decks for targets/az1.yaml, each in its
own folder under build/az1/size/runs/ with one ngspice thread, spread over the
cores with a progress line a run. Each deck prints the operating point of
one finger of every device group before the servo's residuals are judged,
then runs the noise and ac analyses, and at the three corners the offset
sensitivities of the prediction check. The crossings come from the target's
``crossings`` list (process, supply, temperature and a factor on the
reference current).

The tool prints a headroom table for each input level, by device role, in
mV of drain-source voltage minus saturation voltage. Where a role has two
sides (A and B) or several bias fingers, the table shows its worst finger.
That is the least headroom of a saturated role, and the shallowest triode of
a degeneration role. The lower finger of a series stack sits in triode by
design and is printed as a stack, without a judgement. It then prints the
gate figures of every run, each beside the prediction at the corners.

The gate's figures and headroom belong to the target, not to the tool. The
target names them in its ``gate`` block, each as a bound and its unit, and
targets/az1.yaml holds AZ1's:

.. code-block:: yaml

   gate:
     dc_gain: {min: 88, unit: dB}
     unity_gain_bandwidth: {min: 2.4, unit: MHz}
     white_noise: {max: 45, unit: nV/rtHz}
     offset_sigma: {max: 1.0, unit: mV}
     headroom: {min: 50, unit: mV}

The tool prints the gate that it read at the head of the gate's report, and
the stop lines, the crossing lines and the headroom table's marks all take
their bounds from it. Every figure must be strictly tighter than each binding
row of the limits file that it stands for, at every corner where that row is
judged, because extraction only moves the figures one way:

.. list-table::
   :header-rows: 1

   * - Gate figure
     - Must be
     - For AZ1's limits
   * - ``dc_gain``
     - above the gain row, and above 20 log10 of the 2 mV integrator offset
       over the ripple row's limit
     - above 86.02 dB (the ripple row's 100 nV binds)
   * - ``unity_gain_bandwidth``
     - above the UGB row
     - above 2 MHz
   * - ``white_noise``
     - below the noise row
     - below 50 nV/rtHz
   * - ``offset_sigma``
     - at most the offset row's room over 3.7, the room being the distance
       from zero to the row's nearer bound
     - at most 1.081 mV
   * - ``headroom``
     - above 0 mV
     - 

The offset row is judged on the mean plus three sample sigmas of 40 runs, so
a sigma of a third of the row fails it in most seeds, and the ratio 3.7
leaves room for the spread of 40 samples. Stretch rows do not bind the gate.
A target without a gate block, with a figure missing or unknown, with a bound
in another sense or unit, with a value that is not a positive number, or with
a figure that is not tighter than its rows stops the tool with exit code 2 and
a message that names the key (tests/test_gate_target.py holds each rule just
past and just inside).

The tool stops before layout, writes no sizes and exits with code 1 when any
of these holds at a corner (tt, ss_hot or ff_cold) at vcm 0.3 or 1.0 V. The
bounds in brackets are AZ1's.

.. list-table::
   :header-rows: 1

   * - Stop
     - Rule
   * - headroom
     - a saturated device less than the gate's headroom (50 mV) above its
       saturation voltage, or a degeneration device out of triode
   * - DC gain
     - below the gate's ``dc_gain`` (88 dB)
   * - UGB into the load
     - below the gate's ``unity_gain_bandwidth`` (2.4 MHz)
   * - white noise at 100 kHz
     - above the gate's ``white_noise`` (45 nV/rtHz)
   * - offset sigma
     - above the gate's ``offset_sigma`` (1.0 mV), from the offset
       sensitivities and the kit's threshold spread, as in the prediction
       check
   * - binding row
     - any binding row of the specification missed on the schematic
   * - void run
     - a run that failed, that the servo could not hold, or whose log lacks
       a figure or an operating point

A gate figure (gain, UGB, noise or offset sigma) may be shown out of reach
under the rule of Architecture, section Starting budget. The target then
names it in an ``out_of_reach`` list, one entry with ``figure``, ``corner``,
``vcm``, ``best`` (the best figure of the three recorded attempts) and
``record`` (the document and section that hold the attempts). The tool
accepts the miss only when it is the single gate figure missed at the three
corners and both levels, its simulated value is no worse than ``best``, every
binding row is met and no headroom is missed. Headroom and binding rows are
never excused, and the tool reads no pending list. A malformed entry stops the
tool with exit code 2 and a message that names the entry.

The crossings are printed with their own headroom table and every miss, as
``crossing miss`` lines, and a miss never stops the tool. Each is mended or
listed in signoff/pending (user guide, page Crossings). A crossing run that
cannot be judged is not a miss: where ngspice exits with an error, a figure
is missing or unreadable, or the servo's residuals are out of range, the tool
stops with exit code 1, names the run's folder in a ``stop`` line and on its
error output, and writes no sizes. A void run at a corner stops it the same
way.

In the run of ``arnsize size targets/az1.yaml`` on 2026-12-23 (26 decks, 50 s
on six workers and 228 CPU-seconds, with the junction areas in the cell
netlist), the committed sizing passed the gate at every corner and level. In CI, on two cores, the same runs
take 78 s of wall time (stage size of ``make test``).

.. list-table::
   :header-rows: 1

   * - Gate figure
     - Worst simulated
     - Where
     - Predicted there
   * - DC gain, at least 88 dB
     - 91.59 dB
     - ss_hot, 0.3 V
     - 91.60 dB
   * - UGB, at least 2.4 MHz
     - 3.19 MHz
     - ss_hot, 0.3 V
     - 3.21 MHz
   * - white noise, at most 45 nV/rtHz
     - 43.49 nV/rtHz
     - ss_hot, 1.0 V
     - 43.52 nV/rtHz
   * - offset sigma, at most 1.0 mV
     - 0.686 mV
     - ff_cold, 1.0 V
     - 0.693 mV
   * - least headroom of a saturated device
     - 72 mV (sink)
     - ff_cold, 1.0 V
     - 
   * - shallowest degeneration
     - -42 mV (bias degeneration)
     - ff_cold
     - 

Gate attempts
-------------

The sizing committed before this gate existed missed its noise figure, with
45.69 nV/rtHz at ss_hot, vcm 1.0 V. The supply budget of 9.8 uA at tt was full
(9.6 uA), and the next step of the sinks, one 0.4 uA unit each, costs
0.8 uA. The reference stayed at 0.4 uA, since the benches of that release
drove exactly that; they now drive the sizes file's reference (section Bench
conditions).
The degeneration, which carries about half of the noise power, is already at
12 um, the longest length in the tables. That leaves the split of the tail
current between the input pair and the cascode branches. Moving 0.2 uA from
each cascode branch to its input device raises the pair's gm by about
6 percent, while the sinks' noise current stays, so their share of the input
noise power falls by about 12 percent and the mirror's falls with its current.

Each attempt below was run with ``arnsize size`` on a copy of the target
(2026-12-23), every figure simulated at the three corners and both levels.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Choices
     - Sizes that change
     - Simulated, worst of the corners
     - Result
   * - 0
     - pair 3.2 uA, tail 6.4 uA (the earlier sizing)
     - tail 16, NMOS cascode 2, PMOS cascode 4 and mirror 4 fingers, 0.8 uA
       branches
     - 91.59 dB, 3.23 MHz, 45.69 nV/rtHz, sigma 0.736 mV, least headroom
       63 mV, phase margin 31.5 to 37.0 deg
     - stops on noise at ss_hot, vcm 1.0 V
   * - 1
     - pair 3.4 uA, tail 6.8 uA
     - tail 17, NMOS cascode 2, PMOS cascode 3 and mirror 3 fingers, 0.6 uA
       branches
     - 91.59 dB, 3.33 MHz, 43.50 nV/rtHz, sigma 0.686 mV, least headroom
       71 mV, phase margin 26.7 to 33.0 deg
     - passes, committed
   * - 2
     - attempt 1 with the NMOS cascode at 0.15 uA/um
     - NMOS cascode 1 finger
     - 91.79 dB, 3.08 MHz, 43.49 nV/rtHz, least headroom 48 mV (sink at
       ff_cold, vcm 1.0 V)
     - stops on headroom

The attempts ran before the cell netlist carried the junction areas. With
them, attempt 1 gives 3.19 MHz and a phase margin of 23.2 to 30.3 degrees,
and still passes the gate. Attempt 1 met the gate as the prediction expected (noise 4.8 percent lower
against 4.9 percent predicted). It costs 4 to 5 degrees of phase margin, a
stretch row that was already missed, because the smaller cascode branches
move the mirror and cascode poles down. Attempt 2 asked whether a denser NMOS
cascode could lower the folding nodes for the hot crossings. It moved the input
pair at fs, 1.62 V, 125 C from 9 mV below saturation to 22 mV above, and took
the same millivolts from the sinks at the corners, so it stops. The folding
node is held from below by the sink and its degeneration, and from above by
the input pair at the hot crossings (user guide, page Crossings).

Schematic runs
--------------

The table gives the figures of ``signoff sim signoff/az1.toml BENCH --schematic``
for the committed sizes (``make check``, 2026-12-23, on the cell netlist with
its junction areas), with the worst corner and level of each row, beside the
tool's prediction at the same point (``arnsize size targets/az1.yaml``, same
day).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic, worst
     - Where
     - Predicted there
   * - supply current
     - at most 12 uA
     - 9.57 uA
     - ss_hot, 0.3 V
     - 9.6 uA
   * - DC gain
     - at least 75 dB
     - 91.59 dB
     - ss_hot, 0.3 V
     - 91.60 dB
   * - output resistance
     - at least 150 MOhm
     - 854.4 MOhm
     - ss_hot, 0.3 V
     - 854.8 MOhm
   * - integrator ripple
     - at most 100 nV
     - 52.66 nV
     - ss_hot, 0.3 V
     - 52.59 nV
   * - white noise
     - at most 50 nV/rtHz
     - 43.49 nV/rtHz
     - ss_hot, 1.0 V
     - 43.52 nV/rtHz
   * - UGB into 2 pF
     - at least 2 MHz
     - 3.19 MHz
     - ss_hot, 0.3 V
     - 3.21 MHz
   * - offset, mean and 3 sigma
     - within 4 mV
     - 1.72 mV (sigma 0.56 mV)
     - tt, 1.0 V, 40 samples
     - 2.02 mV (sigma 0.67 mV)
   * - phase margin (stretch)
     - at least 60 deg
     - 23.2 deg
     - ss_hot, 0.3 V
     - 23.9 deg
   * - 1/f corner (stretch)
     - at most 10 kHz
     - 4.84 kHz
     - ff_cold, 1.0 V
     - 4.94 kHz
   * - DC gain at the range edges (stretch)
     - at least 75 dB
     - 83.78 dB
     - tt, 0.0 V
     - 83.78 dB

Every binding row is met on the schematic at the three corners and both input
levels, and so is the gate before layout.

Note that the ac bench's servo sensed the output through its 1 GOhm resistor
until the second release of the benches, so the resistor loaded the output.
Every output resistance and DC gain measured before then reads low.

At the range edges the tail (1.3 V) or the input pair (0.0 V) leaves
saturation. With the tail's current read at its drain voltage the gain at the
edges is predicted within 0.03 dB (84.06 against 84.09 dB at 1.3 V), where the
ideal tail had put it 11.8 dB high. The range-edge figures are not held by the
prediction check.

The mirror devices are 24 um2 each, under the 64 um2 of Architecture's starting
budget, because their gate capacitance sets the pole that limits the phase
margin. The offset still meets the gate, with 0.56 mV of sigma in the
40-sample run and 0.686 mV in the summed sensitivities, against 1.0 mV.

A first sizing with cascode branches of 0.6 uA and an 8 um NMOS cascode gave a
phase margin of only 3.6 to 8.4 deg. The committed sizing keeps 0.6 uA
branches with 4 um cascodes.

Predicted and simulated loop
----------------------------

The table holds the linear circuit's prediction beside the schematic's ac
analysis at the six points that the prediction check holds. The predicted
figures come from the report of ``arnsize size targets/az1.yaml`` and the
simulated ones from its gate runs (2026-12-23, junction areas in the cell
netlist). The phase margins and UGBs of ``arnsize check`` in ``make check`` on
the same day, run on build/az1/az1.spice, agree with them to the digits shown.

.. list-table::
   :header-rows: 1

   * - Corner, vcm
     - Phase margin, predicted / simulated
     - UGB, predicted / simulated
     - DC gain, predicted / simulated
   * - tt, 0.3 V
     - 26.9 / 25.9 deg
     - 3.683 / 3.674 MHz
     - 95.06 / 94.99 dB
   * - tt, 1.0 V
     - 31.1 / 30.3 deg
     - 3.672 / 3.666 MHz
     - 95.54 / 95.45 dB
   * - ss_hot, 0.3 V
     - 23.9 / 23.2 deg
     - 3.210 / 3.191 MHz
     - 91.60 / 91.59 dB
   * - ss_hot, 1.0 V
     - 28.9 / 28.2 deg
     - 3.244 / 3.228 MHz
     - 95.74 / 95.55 dB
   * - ff_cold, 0.3 V
     - 27.4 / 25.9 deg
     - 4.166 / 4.161 MHz
     - 94.65 / 94.63 dB
   * - ff_cold, 1.0 V
     - 31.0 / 29.8 deg
     - 4.148 / 4.147 MHz
     - 94.67 / 94.66 dB

Every phase margin lands within 1.5 degrees of the schematic's, on the high
side, and every UGB within 0.6 percent. Three steps brought it there, each
measured with ``arnsize check`` on the same sizes and netlist (2026-12-23):

.. list-table::
   :header-rows: 1

   * - Prediction
     - Phase margin error
     - UGB error
   * - pole formulas (folding node and mirror doublet)
     - about +24 degrees
     - -10.1 percent
   * - linear circuit with the capacitance matrix, ideal tail
     - -2.9 to +2.4 degrees, low at vcm 1.0 V and high at 0.3 V
     - +1.5 to +2.8 percent
   * - the tail's current read at its drain voltage
     - +1.7 to +2.5 degrees
     - +1.2 to +2.1 percent
   * - the gate overlaps added to the matrix
     - +0.7 to +1.4 degrees
     - 0.0 to +0.6 percent

The first row compares with the netlist without junction areas, the day's
earlier run. The gate overlaps (cgdo, cgso and cgbo) are reported by ngspice
apart from the matrix, and the NMOS and PMOS cascodes couple the output and
the folding nodes into their gate bias nodes through them.

The prediction check
--------------------

``arnsize check design/az1/az1.sizes.yaml`` holds the prediction to ngspice. It
writes one deck for each corner and input level that a row needs (eight decks)
around the schematic netlist build/az1/az1.spice, each with the sign-off benches'
circuit, and runs them over the cores, one thread and one folder a run under
build/az1/check/. Each deck runs the operating point, the noise and ac analyses
of the benches, and then the offset sensitivities: a zero-volt source sits in
series with the gates of each side of every matched pair (input pair, sinks,
degeneration, both cascodes and the mirror), and each is set to 1 mV in turn.

.. list-table::
   :header-rows: 1

   * - Held figure
     - Tolerance
     - Against
   * - gm of every device group (both sides of each pair, the tail and the bias
       fingers)
     - 15 percent
     - the sum over the group's fingers in the operating point
   * - gm of one finger of every group, looked up at its simulated bias
     - 15 percent
     - that finger in the operating point
   * - output resistance, UGB, white noise at 100 kHz
     - 15 percent
     - the ac and noise analyses
   * - phase margin
     - 5 degrees
     - the ac analysis
   * - folding nodes fn and fp
     - 15 mV
     - the operating point
   * - offset sigma
     - 15 percent
     - each side's sensitivity times the kit's threshold spread of that side
       (from its matching constant), summed as a root sum of squares

These are held at tt, ss_hot and ff_cold at vcm 0.3 and 1.0 V. The series stack
of the NMOS cascode bias has no group gm in the prediction, so its fingers are
held only through the lookup at their simulated bias. The check also judges the
specification rows twice, once with the predicted figures and once with the
simulated ones (the offset row as the simulated mean plus three times the
summed sigma), and the two miss lists must be equal. With ``--signoff-sim``
and the logs of ``signoff sim signoff/az1.toml BENCH --schematic``, the rows
that sign-off misses must equal the predicted miss list too. ``make check`` runs
both. The check ends with ``arnsize check: PASS`` or ``FAIL``, and exit code 0
or 1. A missing table, netlist or log, a garbled sizes file or log, or a figure
that ngspice did not print stops it with exit code 2.

In the run of ``arnsize check`` with the logs of ``make check`` (2026-12-23),
all 330 comparisons were within
tolerance and the miss lists were equal (phase margin at every corner and
level, a stretch row). The largest errors were:

.. list-table::
   :header-rows: 1

   * - Figure
     - Largest error
     - Where
   * - gm, looked up at the simulated bias
     - -0.6 percent
     - ff_cold, 1.0 V (a sink finger)
   * - gm of a group, at the predicted bias
     - +4.2 percent
     - ff_cold, 0.3 V (mirror, diode side)
   * - output resistance
     - +2.1 percent
     - ss_hot, 1.0 V
   * - UGB
     - +0.6 percent
     - ss_hot, 0.3 V
   * - phase margin
     - +1.4 degrees
     - ff_cold, 0.3 V
   * - white noise
     - +0.3 percent
     - ff_cold, 1.0 V
   * - folding node
     - +2.3 mV
     - ss_hot, 1.0 V
   * - offset sigma
     - +1.1 percent
     - ff_cold, 1.0 V

A run whose gain never falls through 0 dB prints no UGB and no phase margin,
and the check then stops as undecided. A run that prints only one of the two
is garbled and stops the check too.

The summed offset sigma was compared once, outside CI, with a 400-sample run
of the offset bench on the earlier sizing of attempt 0
(``signoff sim signoff/az1.toml offset --schematic --samples 400``, 422
CPU-seconds): 0.691 against 0.703 mV at vcm 0.3 V and 0.715 against 0.731 mV at
1.0 V, 1.8 and 2.2 percent low. On the committed sizing, the 40-sample runs of
``make check`` gave 0.548 and 0.564 mV of sigma against 0.647 and 0.671 mV
summed, 15 and 16 percent low, or about 1.4 times the 11 percent spread in
sigma that 40 samples leave.

Two planted faults guard the check and the output resistance row. With the
table lookup's gate and drain voltage axes swapped, no prediction can be made
and the lookup at the simulated bias misses by up to 3000 percent, so the check
fails. With the NMOS cascodes at the kit's least length of 0.15 um, the output
resistance falls to 47.3 to 127.0 MOhm, below its 150 MOhm limit at every
corner and level (sign-off's faults check in the CI run of 2026-12-23).
