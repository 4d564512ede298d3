Design review
=============

AZ1 and its tool were reviewed before any part of them was built, by reviewers who
had no part in the architecture. Each reviewer hunted one kind of failure
(ordinary operation, limits with errors and mode changes, or budgets). This
document keeps the review's findings together with the state of each: the
fifteen findings of the first two rounds, findings 16 to 20 of the third
round, which read the noise model, findings 21 to 25 of the fourth round,
findings 26 to 32 of the fifth round, which read the linear prediction, the
search and the layout cells, findings 33 to 36 of the sixth round, which
read the output compensation capacitor, and findings 37 to 41 of the seventh
round, which read the gate in the target file, the Verilog-A model, the
trnoise source and the duty trend. A finding is closed only by a named run
whose output is summarised here.

The figures in the failing cases come from the review's own ngspice runs of the
planned devices, or from reading the architecture against sign-off's documented
behaviour. None of them comes from a run of the project's design. Every fix
below is written into Architecture as it reads now, so the fix column gives the
rule that the design must follow, and the state column says whether a run has
shown it.

In the first round only the budget reviewer reported (findings 1 to 5). The
second round had two reviewers of limits, errors and mode changes and one of
ordinary operation (findings 6 to 15). A second reviewer of ordinary operation
and a separate feasibility study left no report, so ordinary operation was
reviewed by one reviewer only.

Points found sound
------------------

The second round found the input headroom sound at the three sign-off corners
at vcm 0.3 and 1.0 V, and found no zero-current state, because every bias is
mirrored from the external reference. It also found sound the recomputed ripple
requirement of 86 dB, the 3sigma statistic of the offset row, LVS of the pair's
well tied to the common source, the layout rule check's catch of a missing guard
ring, and sign-off's handling of the locked files, of narrowed pending rows, of
a failed stretch row (only a note) and of a bench's default vcm (overridden).

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 28 9 28 19 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - 1
     - Benches in unity gain put the output at 0 V for vcm 0. It settles near
       50 mV with the NMOS cascode and sink in triode, so offset reads +41 to
       +71 mV and gain -12 dB. With the output held at 0.9 V, vcm 0 at ss_hot
       still leaves the input device 0.17 V (Vdsat 0.115 V) and 65 to 71 dB
       against 86 dB.
     - blocking
     - Every bench holds out at 0.9 V (the integrator's virtual ground) through
       a DC servo on inn, with inp at vcm. Offset is read as V(inn) minus
       V(inp). The binding rows are judged at vcm 0.3 and 1.0 V, and 0 and
       1.3 V stay a stretch row at tt.
     - ac bench at ss_hot, vcm 0.3 (``signoff sim``, schematic). Offset bench
       means at vcm 0.3 and 1.0 within 1 mV of each other.
     - closed by the ac bench of ``make check`` (2026-12-23) and
       ``python3 tests/runs/offset_means.py`` (section Gate runs). At ss_hot,
       vcm 0.3 V the servo held the output at 0.9 V (residuals 0.0036 mV at
       inn, 0.0001 mV at out) and the gain was 91.59 dB. The offset bench's 40
       fixed-seed samples at tt gave means of -0.029 mV at vcm 0.3 V and
       -0.031 mV at 1.0 V, 0.002 mV apart.
   * - 2
     - The noise budget used 4kT(2/3)gm. The kit's nfet_01v8 gives 2.1 times
       4kT gm of white drain noise (1.31 pA/rtHz at 10 MHz against 0.89 pA/rtHz
       for 4kT gm, at W = 8, L = 6, 4 uA) and a 1/f corner near 45 kHz. The OTA then reads
       56 nV/rtHz at tt and 68 to 70 nV/rtHz at ss_hot against 50.
     - blocking
     - The noise budget comes from the kit's .noise densities in the tables, at
       ss_hot. The folding sinks run with a gm well below the pair's, in
       moderate inversion with source degeneration (finding 7).
     - .noise of the sized schematic at ss_hot, with each device's share
       printed by ``arnsize size``, then the noise bench at three corners
       (``signoff sim``, schematic).
     - open: the tables now hold the kit's .noise densities (``arnsize
       tables``). In the test run given in gm/ID tables (section Checks against ngspice), nfet_01v8 2 fingers of
       4/6 um at 4 uA read 1.322 pA/rtHz of white drain noise and gamma 2.20
       against a single-device .noise run (0.0 percent apart). In
       the schematic runs (section Schematic runs) the sized AZ1 reads at most
       45.69 nV/rtHz at ss_hot, so the binding row is met, while the gate's
       45 nV/rtHz is missed by 0.69 nV/rtHz. The tool prints each role's share
       (degeneration 0.53, input pair 0.35, mirror 0.10 of the power at tt).
   * - 3
     - The offset budget assumed a small matching constant. The kit gives
       pfet_01v8_lvt 10.89 mV um per device. A 38/2 pair alone gives sigma
       1.77 mV, and five disjoint 40-sample sets give 4.8 to 6.5 mV against
       4 mV.
     - blocking
     - Sized for sigma at most 1.0 mV, with an input device of about 400 um2
       (for example W = 100, L = 4), sinks of at least 96 um2 and mirror
       devices of at least 64 um2. The tool predicts sigma from each pair's
       sensitivity and the kit's constants.
     - Offset bench with 40 samples at tt on the schematic before layout
       (``signoff sim``), next to the tool's per-device offset sum.
     - open: each table's header gives sigma(VTH) of one finger from the
       kit's matching constants (0.5445 mV for 10 fingers of 10/4 lvt), within
       -5.8 and +2.5 percent of a 200-sample fixed-seed run. A run of
       2026-12-22 showed that the netlist that xschem writes for LVS gives the
       pair as W = 10 nf = 1 m = 10 without mult, and then all ten fingers
       share one mismatch draw (sigma 1.81 mV against 0.56 mV with
       mult = 10, 100 samples). The offset bench and the sizing must give each
       finger its own draw. The sized schematic now draws every finger as its
       own instance. Its 40-sample offset at tt gives sigma 0.74 mV at
       vcm 0.3 V and 0.77 mV at 1.0 V, and mean plus and minus 3 sigma within
       2.38 mV (section Schematic runs), against the 0.69 mV sigma that the tool predicts.
   * - 4
     - The CI estimate was 25 min on 8 cores, and three times that is 75 min,
       not 45. Each ngspice start loads the combined library in 3.6 to 4.8 s,
       so process starts dominate. Sign-off alone is about 100 runs.
     - serious
     - The budget is in CPU-minutes for two cores, from measured per-run
       costs. The tables use one ngspice process per device and corner, the
       prediction check one deck per corner and vcm, and each fault's build
       remakes only what its patch touches. ``make test`` prints each stage's
       time.
     - ``make test`` on a clean clone under ``taskset -c 0,1``, with stage
       times, within 60 minutes.
     - open: ``make test`` prints each stage's time. In the first CI run
       (``.ci/run`` on a clean clone under ``taskset -c 0,1``, 2026-12-22) the
       stages in place took 9 s (install), 0.1 s (views), 1.7 s (pair layout),
       4.6 s (tests) and 6.5 s (sign-off), 22 s in all. The table stage
       (``arnsize tables --jobs 2`` pinned to two cores, 2026-12-22) took
       355 s of ngspice CPU and 200 s of wall time for three corners, against
       the estimate of 3 CPU-minutes. In the CI run of the same day
       (``.ci/run``, clean clone, ``taskset -c 0,1``) the stages took 9 s
       (install), 0.2 s (views), 238 s (tables, 426 s of ngspice CPU), 1.7 s
       (pair layout), 29 s (tests) and 7.4 s (sign-off), under 5 minutes in
       all. With the sized AZ1 (CI run of the sizing change, same set-up) the
       tables grew to 15 sweeps, since the degeneration and bias devices use
       1 um fingers, and took 309 s of wall time and 562 s of ngspice CPU.
       Sizing took 11 s, netlists 0.5 s, tests 87 s and sign-off 43 s with
       the four benches on the schematic, 7 minutes 40 seconds in all.
   * - 5
     - Every predicted figure was held to 15 percent, offset included. An exact
       offset prediction still misses two of five 40-sample sets by 21 and
       23 percent, and gain moves 10 to 32 percent for a 30 mV shift of the
       folding node at ss_hot.
     - serious
     - The 15 percent tolerance covers gm, output resistance, UGB and white
       noise. The offset prediction is held within 15 percent of a
       deterministic second simulation (each pair's sensitivity from a 1 mV
       gate source, weighted by the kit's sigma, as a root sum of squares).
       The folding-node voltage is predicted within 15 mV.
     - Prediction check at three corners. Deterministic offset against a
       400-sample run outside CI, within 10 percent.
     - closed by the prediction check (``make check``, section Prediction
       check runs): gm, output resistance, UGB and white noise within
       15 percent, the folding nodes within 7.4 mV and the offset sum within
       3.6 percent of its second simulation, at three corners and both vcm.
       The summed sigma at tt was 1.8 and 2.2 percent below a 400-sample run
       (0.691 against 0.703 mV at vcm 0.3 V, 0.715 against 0.731 mV at 1.0 V).

The first round drew two further consequences, regulated NMOS cascodes where
plain ones miss 88 dB and a short-cascode fault on those cascodes. Findings 7
and 8 of the second round replaced both.

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 9 28 19 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - 6
     - The unbounded DC servo settles at a false operating point, with V(inn)
       at -100 to -600 V in 26 of 40 offset samples at vcm 0.3. Fault copies
       were "caught" by such runs.
     - blocking
     - The servo is bounded to vcm plus and minus 0.3 V by a tanh-limited
       source in the bench. The deck sets
       ``.nodeset v(inn)={vcm} v(out)=0.9``. Every bench prints its residuals
       and voids the run when abs(V(inn) - V(inp)) exceeds 20 mV or
       abs(V(out) - 0.9) exceeds 1 mV.
     - Every bench at three corners and both vcm, and 40 offset samples, give
       the same figures with and without the nodeset. A case that forces the
       servo to its bound is void.
     - open: the generated benches bound the servo, set the nodeset, print
       both residuals and end ngspice with an error beyond 20 mV or 1 mV.
       Every schematic run at three corners and both vcm was valid (largest
       residuals 1.93 mV at inn and 0.064 mV at out, among the offset
       samples). In tests/test_benches.py the ac, noise, op and offset
       figures with and without the nodeset agreed at tt and at ss, 125 C,
       1.62 V, at vcm 0.3 and 1.0 V (within 0.1 percent), and a forced 400 mV
       offset drove the servo to its bound (300 mV at inn, 900 mV at out), so
       the run ended with exit code 1 and printed no figure. The runs
       without the nodeset at ff_cold and for the 40 offset samples are not
       made yet.
   * - 7
     - Sinks at gm/ID near 5 need 0.34, 0.45 and 0.27 V of saturation voltage
       (tt, ss_hot, ff_cold). An 8/8 mirror leaves its diode side 0.54 V at
       ss_hot. A booster with its gate on the folding node pins it at 0.55 to
       0.63 V. At vcm 0.3 and the hot crossings (ff or fs, 1.62 V, 125 C) the
       pair's source-gate voltage is 0.19 to 0.25 V, which leaves 0.03 to
       0.10 V and puts the pair in triode (UGB near 1.6 MHz at fs).
     - blocking
     - Folding node at most about 0.33 V at fs, 1.62 V, 125 C. Sinks in
       moderate inversion with source degeneration, and no booster with its
       gate on the folding node. The mirror is sized so that vdd minus its source-gate
       voltage covers the folding node plus the cascode's saturation voltage
       at ss_hot. The tool prints the headroom of every device at every corner
       and crossing, and stops before layout below 50 mV.
     - Headroom table of ``arnsize size``, and the op bench at ss_hot and at
       both hot crossings, vcm 0.3 (schematic, crossings outside CI).
     - open: the headroom table of ``arnsize size`` and the gate runs of
       tests/test_gate_built.py (section Gate runs) show every saturated device
       at least 72 mV above its saturation voltage and every degeneration in
       triode at the three corners, 73 mV at least at ss_hot, vcm 0.3 V, and
       the input pair 70 mV above at ff, 1.62 V, 125 C. At fs, 1.62 V, 125 C
       the pair is 9 mV into triode and the gain falls to 60.15 dB, which
       stands in signoff/pending.
   * - 8
     - With boosted NMOS cascodes, the short-cascode patch on them catches
       nothing. The patched output resistance was 357 to 1140 MOhm and the
       NMOS side 8 to 19 GOhm, because the PMOS cascode mirror sets it.
     - blocking
     - The patch shortens the cascode that sets the output resistance in the
       chosen topology (the PMOS output cascode at 0.15 um gave 145 MOhm at tt
       and 111 MOhm at ff_cold in the review's runs). The fault must give a
       valid run (residuals in range) below 150 MOhm at a named corner while the clean design
       passes.
     - ac bench on the patched copy at three corners, then sign-off's faults
       check (``signoff run signoff/az1.toml --only faults``).
     - closed by the ac runs of the patched copy and sign-off's faults check
       (section Prediction check runs). In this topology the NMOS cascodes set
       the output resistance. With them at 0.15 um every run was valid and
       gave 54.0 MOhm at ss_hot, vcm 0.3 V (91.6 at tt, 93.8 at ff_cold),
       where the clean design gives 891.9 MOhm (1051 and 851.2).
   * - 9
     - A reference current 20 percent high gives 12.0 to 13.2 uA of supply
       current against 12 uA.
     - serious
     - The budget is at most 9.8 uA at tt with the reference included. The
       claim that the limit holds because the reference is fixed is removed.
       UGB and noise are shown with the reference 20 percent low.
     - op bench at ss and ff, 27 C, 1.8 V, reference times 1.2, at most
       12 uA (passives against transistors crossing).
     - closed by tests/test_gate_built.py (section Gate runs): with the
       reference 20 percent high the supply is 11.48 uA at ss and 11.47 uA at
       ff, 27 C, 1.8 V, within 0.4 percent of the hand count of 11.52 uA and
       under 12 uA. The reference 20 percent low gives 2.98 MHz and
       39.86 nV/rtHz at worst (user guide, page Crossings).
   * - 10
     - The stretch rows phase margin and 1/f corner had no vcm, so a deck
       without a default vcm dies with "Undefined parameter [vcm]" and the rows
       read only "not measured". At vcm 1.3 the failed UGB measure voids the
       run, so the DC gain at the range edge is never printed.
     - serious
     - Both rows carry ``at = {vcm = [0.3, 1.0]}`` in the locked limits. Every
       deck carries ``.param vcm=0.65``, which sign-off's value overrides. UGB
       and phase margin are derived only from a measure that succeeded, and
       are listed in may_fail.
     - ``signoff sim`` of ac and noise on the schematic prints phase margin
       and 1/f corner at three corners, and the DC gain at vcm 0.0 and 1.3.
     - closed by the ``signoff sim`` runs of ac and noise in ``make check``
       (section Prediction check runs): phase margin 31.5 to 37.0 deg (a
       stretch miss) and 1/f corner 2.7 to 5.0 kHz at three corners, and DC
       gain 84.94 and 84.74 dB at vcm 0.0 and 1.3 V (tt). UGB and phase margin
       come only from a measure that succeeded, listed in may_fail.
   * - 11
     - The datasheet could not be a rebuilt view, because sign-off's
       values.csv does not exist before the run and each run empties
       sign-off's folder.
     - blocking
     - ``arnsize datasheet`` writes the datasheet under build/ after sign-off,
       and it is not a rebuilt view. The copy committed at a release names its
       run.
     - ``make test`` on a clone with no build/. The datasheet step fails on a
       missing or garbled values.csv.
     - open: needs ``arnsize datasheet`` and its tests
   * - 12
     - The bench table still called the offset bench an operating point in
       unity gain.
     - serious
     - The offset bench is an operating point with mismatch, with the output
       held at 0.9 V by the servo on inn (Architecture, section Sign-off).
     - The generated offset deck contains the servo. 40-sample means at vcm
       0.3 and 1.0 lie within 1 mV of each other.
     - closed by ``python3 tests/runs/offset_means.py`` (section Gate
       runs): the 40-sample means were -0.029 and -0.031 mV at vcm 0.3 and
       1.0 V, 0.002 mV apart, and the offset deck holds the bounded servo.
       Note that the locked specification still describes the offset row as
       "input offset in unity gain". The project cannot edit the locked file,
       so the wording stands until the specification is changed.
   * - 13
     - Tables swept at one width do not predict gds at another finger width.
       At L = 4 um, gds/ID is 0.084 at W = 1 um against 0.067 at W = 10 um for
       the lvt pfet, and 0.018 against 0.007 for pfet_01v8. The output
       resistance prediction is then 16 to 21 percent off.
     - serious
     - Tables are swept at the finger width that the layout uses. The sizes
       record the number of fingers and the finger width, and the lookup
       refuses a finger width that no table holds.
     - Lookup of a 100/4 lvt device of 10 fingers against an ngspice operating
       point, within 5 percent on gds. Output resistance prediction within
       15 percent at three corners (prediction check).
     - open: tables are swept at the target's finger widths, and the lookup
       refuses a width that no table holds. The lookup of a 100/4 lvt device of
       10 fingers gave gds within 0.0 percent of an ngspice operating point
       (gm/ID tables, section Checks against ngspice). Closed by the
       prediction check (section Prediction check runs), whose output
       resistance prediction lay within +0.2 to +6.0 percent of the ac bench at
       three corners and both vcm.
   * - 14
     - Pre-layout margins were smaller than the 15 percent prediction
       tolerance. A predicted 88 dB can simulate 85.2 dB (ripple 110 nV), and
       2.4 MHz can simulate 2.09 MHz.
     - serious
     - Layout is gated on the simulated schematic at every corner and both vcm
       (at least 88 dB, 2.4 MHz, and the noise, offset and headroom rows of
       Architecture, section Starting budget). Predictions aim above the gate.
     - A case predicted at 88.0 dB and simulated at 85.5 dB stops before
       layout (test of ``arnsize size``).
     - closed by tests/test_gate.py: a run predicted at 88.0 dB and
       simulated at 85.5 dB stops the tool, as does every gate figure just
       past its limit, and ``arnsize size`` writes no sizes when the gate
       stops. The committed sizing passed the gate in ``make az1``
       (2026-12-23) with at least 91.59 dB and 3.33 MHz simulated.
   * - 15
     - At cold corners with the low supply the pair's source-gate voltage is
       0.70 V at ss, -40 C and 0.75 V at sf, -40 C (in the review's runs the lvt
       pfet was slower in sf than in ss). The input range then ends near 0.77 and 0.72 V at
       1.62 V, not near 0.85 V, and vcm 1.0 V cannot work there.
     - serious
     - Architecture, section Common-mode range, gives the measured figures.
       The miss at these crossings goes on signoff/pending as a row with its
       measured figure, and follows the rule for rows out of reach.
     - vcm sweep at the slow and cold crossing and the cold mixed crossing
       until the gain falls below 75 dB. The range top is recorded in the
       pending row.
     - open: ``python3 tests/runs/crossing_sweep.py`` (2026-12-23) put the
       top of the range at 0.90 V at ss, -40 C and 0.85 V at sf, -40 C by the
       75 dB gain (crossed at 0.949 and 0.886 V), and below 0.80 and 0.75 V by
       the tail's 50 mV of headroom. vcm 1.0 V fails at both, and the range
       tops stand in signoff/pending.

Third round: the noise model
----------------------------

One reviewer of ordinary operation, limits and budgets read the noise model
of Architecture (section Noise model) against the paper and ran small
period-level simulations. The review found the hand calculation right (5, 3
and (2 - d)/d en^2). The tests named below are in tests/test_noise_model.py,
and their figures come from ``python3 -m pytest tests/test_noise_model.py``
in ``make test`` on 2026-12-23, whose seeds and period counts are fixed, and
from ``arnsize noise-model --check`` (user guide, page Noise model of the
stabilized buffer), which runs the same settings.

.. list-table::
   :header-rows: 1
   :widths: 4 28 9 28 19 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - 16
     - The duty-cycle test asked only for a 75 percent value nearer sqrt(2)
       than sqrt(3), so a model giving 1.0 en, or 0, would pass. The faithful
       model crosses sqrt(2) en at d = 2/3 and gives 1.29 en at 75 percent,
       9 percent below sqrt(2) en and 10.5 percent below the paper's 1.44 en.
     - serious
     - The trend is held two-sided: a fall at every step, no point below
       0.95 sqrt(2) en from 50 to 75 percent, and the 75 percent value
       between 1.343 and 1.573 en. The miss stands in signoff/pending until a
       model with phase 2 settling meets it.
     - ``test_duty_sweep_meets_the_two_sided_trend`` (an expected failure,
       listed), ``test_duty_sweep_follows_the_hand_calculation_and_its_miss_is_listed``,
       the trend check's own tests, and the sweep printed beside the paper's
       20 nV/rtHz and the per-phase power average by ``arnsize noise-model
       --table``.
     - open: the sweep gave 1.7249, 1.4771, 1.4084 and 1.2859 en at 50, 62.5,
       66.7 and 75 percent (chop-phi3, k = 0.7, seed 1). It falls and
       follows (2 - d)/d within 0.5 percent, and misses the end, 1.2859 en
       against at least 1.3435 en. Row arnsize:noise_model:duty_trend.
   * - 17
     - With the estimator band below fAZ/20, a loop speed of 0.1 reads 1.49 en
       for plain auto-zeroing (-33 percent) and 1.32 en with chopping and
       phase 3, because the loop's bandwidth (about 0.017 fAZ) lies inside
       the band.
     - serious
     - The band's upper edge is at most k fAZ/20, with enough periods to
       resolve it, and the model steps once a period.
     - ``test_limit_ratio_at_each_loop_speed`` at k = 0.1, 0.3 and 1, and
       ``test_band_bias_of_plain_auto_zero_from_its_transfer_functions``.
     - closed by the test run: with the edge at k fAZ/40, plain auto-zeroing
       gave 2.2166, 2.2154 and 2.2320 en against 2.2361 en (-0.87 to
       -0.18 percent), and chop-phi3 1.7501, 1.7268 and 1.7324 en against
       1.7321 en (-0.30 to +1.04 percent). The transfer functions put the
       band's own bias at -0.456 percent at k = 0.1.
   * - 18
     - Chopping without phase 3 depends on the loop speed,
       (3 + 2k^2/(2 - k)^2) en^2. It is exactly sqrt(5) en at k = 1 and moves
       22 percent from k = 0.1 to 1, so a loop-speed check on it must fail.
     - serious
     - The loop-speed check covers plain auto-zeroing and chop-phi3 only.
       Chopping without phase 3 is held to its formula at k = 0.7 (1.892 en).
     - ``test_chop_without_phase_3_follows_its_formula_at_k_07``
     - closed by the test run: 1.8873 en against 1.8921 en (-0.25 percent).
   * - 19
     - A model that returns en sqrt((2 - d)/d) plus a little noise passes
       every ratio test, and en = 31/sqrt(5) makes the first row of the
       paper's table agree by construction.
     - serious
     - Separate densities enA and enB. The table says that its first row
       agrees by construction.
     - ``test_buffer_without_noise_leaves_az1_alone``,
       ``test_az1_without_noise_leaves_the_buffer_alone``,
       ``test_same_seed_repeats_and_another_differs``, and the period-by-period
       comparisons with the hand calculation and with a second model stepped
       in plain floats.
     - closed by the test run: with enB = 0, 1.9943 enA (plain) and
       1.4100 enA (chop-phi3) against 2.0 and 1.4142; with enA = 0, 1.0007
       and 1.0005 enB against 1.0. The same seed gave the same sequence and
       seed 8 a different one. ``arnsize noise-model --table`` prints that
       its first row agrees by construction.
   * - 20
     - With chopping, a residue of the chopped EF term in the band grows as
       1/(1 - d), 2 to 5 percent above the hand calculation at 62.5 to
       87.5 percent, so the 5 percent test at 62.5 percent passes or fails on
       the seed.
     - moderate
     - The narrower band of finding 17, or an average over each chopping
       period before the estimate. The remaining bias is stated.
     - ``test_chop_phi3_at_62_5_percent_on_three_seeds``
     - closed by the test run: the model averages over each chopping period
       and gave 1.4771, 1.4789 and 1.4808 en against 1.4832 en on seeds 1, 2
       and 3 (-0.41 to -0.16 percent). That spread is the remaining bias
       with the seed's scatter.

Fourth round: the gate and the hardest corner
---------------------------------------------

One reviewer read the requirements, the whole architecture and the diff of its
changes (noise model, triode degeneration, servo formula, a rule for gate
figures out of reach, the hardest corner) and ran short ngspice checks. The
review found sound the servo's sign, the finding on res_xhigh_po (737 kOhm
gives 1.93 nV/rtHz, res_high_po its full thermal noise), the triode
degeneration's noise (0.90 against 0.81 pA/rtHz for res_high_po at the same
drop), and that no limit or gate number changed.

.. list-table::
   :header-rows: 1
   :widths: 4 28 9 28 19 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - 21
     - The triode degeneration device has its drain-source voltage below its
       saturation voltage by design (-143 mV at tt, -197 mV at ss_hot, -108 mV
       at ff_cold for W = 12, L = 12 under a W = 12, L = 8 sink at 4.25 uA), so
       a gate that asks 50 mV of every device can never pass.
     - serious
     - The headroom table lists devices by role. A degeneration device must be
       in triode, and the sink above it is judged as a saturated device.
     - Headroom table of the sized AZ1 at three corners, and a case with the
       sink pushed into triode, which must stop.
     - closed by the gate of ``make az1`` (2026-12-23) and tests/test_gate.py.
       The degeneration sat 44 to 82 mV below its saturation voltage and the
       sinks 71 to 104 mV above theirs at the three corners. A sink pushed
       10 mV into triode stops the tool, and so does a degeneration 1 mV out
       of triode.
   * - 22
     - The rule for gate figures out of reach did not say what stays gated. A
       sizing at 85 dB (ripple 112 nV, over its limit) with noise over the
       gate could go to layout with both misses listed, and headroom, which
       sign-off never checks, could be listed too.
     - serious
     - One figure at one corner and vcm at a time. The sizing must meet every
       binding row and every other gate figure on the schematic, with 50 mV on
       every saturated device at the three corners. The tool re-simulates and
       accepts the miss only at a value no worse than the recorded best.
       Headroom at the three corners is never excused.
     - A test where a sizing that misses a binding row on the schematic cannot
       pass the gate, whatever stands in pending.
     - closed by tests/test_gate.py: an output resistance of 149 MOhm at
       ff_cold stops the tool with a record for the noise figure in the
       target and a pending list that names every row, and so do two recorded
       misses, a recorded miss beside a headroom miss, and a figure worse than
       its recorded best. The gate reads no pending list.
   * - 23
     - The hardest-corner paragraph gave 0.31 V of source-gate voltage at
       ss_hot, where the planned pair has 0.40 V (0.24 V at ff and 0.18 V at
       fs, 125 C), called ss_hot the hardest case while the hot low-supply
       crossings bind, excused a miss there, and said that more current does
       not help, while doubling the pair's current density raises its
       source-gate voltage by 55 to 60 mV at 125 C.
     - serious
     - The paragraph names the hot low-supply crossings at vcm 0.3 V as the
       binding case with these figures, lists the pair's current density among
       the levers, and holds a crossing miss to the release rule.
     - Operating point at ff and fs, 1.62 V, 125 C, vcm 0.3 V, with the
       pair's source-gate and drain-source voltages printed.
     - open: tests/test_gate_built.py printed a source-gate voltage of
       0.248 V and a source-drain voltage of 0.179 V at ff (saturation voltage
       0.109 V, 70 mV of headroom), and 0.199 V and 0.108 V at fs (saturation
       voltage 0.117 V), so the pair is in triode at fs. The miss stands in
       signoff/pending and its test is a listed miss.
   * - 24
     - The servo's residual is about Vos/(0.3 k). With k = 10 an honest
       3.5 mV offset leaves more than 1 mV at the output and the sample is
       void. With the sign reversed, .op still converged to the same point
       with the same figures, so a sign error would go unseen.
     - serious
     - k at least 100 per volt, the low-pass corner below
       f_min/(100 A0 0.3 k), and a short transient from a perturbed output
       that checks each bench's sign once in the tests.
     - The sign test on each bench, and an offset sample of 3.5 mV that
       stays valid.
     - closed by tests/test_benches.py (section Schematic runs): an offset of
       3.5 mV read back as 3.4979 mV with 0.117 mV left at the output, each
       bench's servo brought a perturbed output back to 0.9 V, and a copy with
       the sign reversed ran to 1.80 V.
   * - 25
     - The note on res_xhigh_po added a 4kTR source, which the rule for
       transient noise forbids (only sources from .noise, checked against
       .noise). For 2 MOhm .noise gives 1.93 against 182 nV/rtHz, so the check
       would fail by a factor of 95, and the noise model had no input for it.
     - moderate (release 3)
     - The body of res_xhigh_po is the one exception, 4kTR from its simulated
       value, checked against 4kTR, with its own input in the noise model,
       zero in the ratio tests. res_xhigh_po is not used in AZ1.
     - The transient-noise check of the integrator resistor in release 3.
     - open: release 3 is not built. AZ1 uses no res_xhigh_po, and the noise
       model has no input for the resistor yet (signoff/pending).

Fifth round: linear prediction, search and the layout cells
-----------------------------------------------------------

One reviewer read the requirements and the architecture after the small-signal
figures moved to one linear circuit of the tables, the junction areas moved
into the schematic netlist, and a search and the layout cells were planned,
and ran single-device ngspice decks at three corners and one Magic extraction.

.. list-table::
   :header-rows: 1
   :widths: 4 28 9 28 19 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - 26
     - A linear circuit of two-terminal capacitors leaves out the
       transcapacitances. In saturation cdg is large and cgd nearly zero, so
       the drain current lags gm by 3 to 5 degrees a device at 2.4 MHz and the
       phase margin would be predicted 8 to 11 degrees high.
     - serious
     - The tables hold the whole capacitance matrix and the linear circuit
       stamps every entry.
     - One finger of each model against an ac run, within 0.3 degrees; the
       phase margin within 5 degrees at three corners and both vcm.
     - closed by tests/test_tables_simulated.py on the tables of 2026-12-23
       (-0.013 and +0.002 degrees) and by ``arnsize check`` of 2026-12-23
       (phase margin within 1.4 degrees at the six points, section Linear
       prediction runs).
   * - 27
     - A search filter with the prediction's tolerance added discards every
       sizing between 39 and 45 nV/rtHz.
     - serious
     - The filter uses the gate itself, with further candidates simulated
       when too few survive.
     - A search where no candidate meets the predicted gate, and one where
       the simulated few all fail.
     - open: the search is not built.
   * - 28
     - With the search inside ``arnsize size``, the swapped-axes fault would
       stop the tool before the prediction check runs.
     - serious
     - The fault rebuilds nothing and runs the check on the committed sizes.
       A bias that does not settle is a failed prediction, and a candidate
       that does not settle is rejected and counted.
     - The faults check catches swapped_table_axes with its message.
     - open for the search. In ``signoff run signoff/az1.toml`` of 2026-12-23
       the fault was caught ("outside their tolerance") without a rebuild, and
       tests/test_prediction_built.py applies its patch to a copy, where all
       eight levels end as failed predictions and none crashes.
   * - 29
     - The block's p-tap ring would pass a ring check with the pair's own
       n-tap ring removed.
     - minor
     - The guard ring is n-tap inside the pair's n-well, closed around every
       gate.
     - The missing-ring fault with the block ring present must fail.
     - closed for the pair's own cell: in tests/test_layout_check.py the pair
       without its n-tap ring fails while its p-tap ring still closes around
       every gate, and passes without the p-tap ring; the missing_guard_ring
       fault is caught in ``signoff run signoff/az1.toml`` of 2026-12-23. Open
       for the whole block, whose top cell is not drawn.
   * - 30
     - A group cell without taps fails LVS on its own.
     - minor
     - Each cell draws its own p-tap and n-tap tied to its labelled rail.
     - DRC and LVS of every cell in sign-off.
     - closed by ``signoff run signoff/az1.toml`` of 2026-12-23: drc, lvs,
       pex and lef pass on each of the six device cells on its own.
   * - 31
     - A table swept at nf = 1 gives a finger twice the drain area of a
       finger with shared diffusion.
     - minor
     - The schematic draws every finger as its own nf = 1 instance, as the
       table does, and extraction takes its junctions from the layout.
     - Figures before and after extraction at the three corners.
     - open: every device cell draws each finger as its own nf = 1 device,
       as the schematic does, but AZ1's top cell is not drawn, so nothing is
       extracted and simulated yet.
   * - 32
     - The search was missing from the CI budget, and a random stream or an
       unstated tie-break could change the written sizes.
     - minor
     - Unscrambled low-discrepancy candidates, ties to the lower index, sizes
       on the kit's grid.
     - A second search writes identical sizes.
     - open: the search is not built.

Sixth round: the output compensation capacitor
----------------------------------------------

One reviewer read the architecture with a compensation capacitor at the output, chosen
by the search, and ran the kit's capacitor at each corner's passives setting.
Findings 33 to 36 (the kit's capacitor against an ideal one, the capacitor
left out of the sampled choices, no bottom-plate term, and the generator's
2 um clamp) are all open, because AZ1 has no compensation capacitor and the
search that would choose it is not built.

Seventh round: the gate in the target, the model, the trnoise source and the duty trend
---------------------------------------------------------------------------------------

One reviewer read the architecture after the gate's figures moved into each
target file and the Verilog-A model, the trnoise source and the noise model's
duty trend were planned, and ran ngspice and OpenVAF trials on one core.

.. list-table::
   :header-rows: 1
   :widths: 4 28 9 28 19 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - 37
     - A model with the poles and zeros below ten times the UGB leaves out
       the pair's right-half-plane zero near 36 MHz, which alone costs 4.4
       to 5.1 degrees at ss_hot.
     - serious
     - The model carries every pole and zero below 100 times the UGB.
     - The model check at tt, ss_hot and ff_cold at both levels.
     - open: the Verilog-A model is not written.
   * - 38
     - A trnoise source at the Nyquist step for 1 MHz reads 8 dB low at
       1 MHz, because ngspice interpolates linearly between its samples.
     - serious
     - Both densities in code and docs, NT at most 0.09 over the top
       frequency, three bands up to the top in CI.
     - The trnoise check, and the follower run outside CI.
     - open: the trnoise source is not built.
   * - 39
     - A gate checked only against its own row admits gates that sign-off
       fails: an 80 dB gain gate against the ripple row's 86.02 dB, a sigma
       of a third of the offset row, a UGB gate equal to its row.
     - serious
     - Each gate figure is strictly tighter than every binding row it stands
       for, the gain also than the ripple row's gain, the sigma at most the
       offset row over 3.7.
     - Tests of the target reader, each rule just past and just inside.
     - closed by tests/test_gate_target.py in the pytest run of 2026-12-23:
       86.02 dB, 2 MHz, 50 nV/rtHz and 1.0811 mV are refused with exit
       code 2 against AZ1's limits, and 86.03 dB, 2.001 MHz, 49.99 nV/rtHz
       and 1.081 mV are read; the gain row binds at 75 dB where the ripple
       row is loosened to 1000 nV, and a row judged at ss_hot alone binds
       in either order of the rows.
   * - 40
     - The search's capacitor rule kept AZ1's 2.4 MHz, so under a looser
       gate every simulated candidate would stay uncompensated.
     - serious
     - The capacitor rule reads the gate's UGB figure, and a test changes
       each gate value in a copy of the target and expects every reader to
       change.
     - The gate repair's test, and the search's capacitor test under two
       gates.
     - open for the search, which is not built. The gate's stop lines,
       crossing lines and headroom follow each value of a target copy in
       tests/test_gate.py (pytest run of 2026-12-23).
   * - 41
     - The duty study was pointed at phase 2 settling, which acts only
       through EF and so cannot move the figure with phase 3.
     - serious
     - The attempts aim at terms that survive phase 3.
     - The duty issue's three recorded attempts.
     - open: no attempt is recorded yet.

Runs made so far
----------------

``signoff run signoff/az1.toml`` in ``make test`` (the CI run named under
finding 4) judged the input pair alone. Its DRC found no violation in the kit's
KLayout deck or in Magic's rules, LVS matched 3 devices and 6 ports with the
pair's n-well tied to its common source through the guard ring, the LEF
abstract held, and the planted fault missing_guard_ring was caught by the
layout rule check ("guard ring is missing"). The pair measured 2448 um2 of
layout. These runs bear on two of the points found sound, and close none of the
fifteen findings.

Schematic runs
--------------

Note that the runs of this section used the ac bench whose servo sensed the
output through its 1 GOhm resistor, which loaded the output. Their output
resistance and DC gain read about half of the unloaded figures (section
Prediction check runs). Their other figures stand.

``arnsize size targets/az1.yaml`` sized the whole AZ1, ``arnsize views`` wrote its
schematic and benches, and ``signoff sim signoff/az1.toml BENCH --schematic``
ran each bench at tt, ss_hot and ff_cold at vcm 0.3 and 1.0 V, with 40
mismatch samples for the offset row. The figures are in the user guide's page
Sizing AZ1. They bear on findings 1, 2, 3, 6, 10 and 12 above, and on finding
24 of the fourth round (servo gain of 100 per volt), whose offset samples of up
to 1.93 mV all stayed valid. In tests/test_benches.py an offset of 3.5 mV,
forced by a source in series with inp rather than drawn from the kit's
mismatch, read back as 3.4979 mV with 0.117 mV left at the output, and each
bench's servo brought a perturbed output back to 0.9 V in a transient, while a
copy with the servo's sign reversed ran to 1.80 V. None of these findings is
closed yet.

Prediction check runs
---------------------

``make check`` runs ``signoff sim signoff/az1.toml BENCH --schematic`` for the
four benches and then ``arnsize check design/az1/az1.sizes.yaml``, whose eight
decks hold the prediction to ngspice at every corner and input level (user
guide, page Sizing AZ1). In its run of 2026-12-22 all 324 comparisons were
within tolerance and the predicted miss list (phase margin, a stretch row,
at every corner and level) equalled both the check's own and sign-off's. The
ac bench now senses the output through a unity-gain buffer before the servo's
resistor. tests/test_benches.py holds it to a transconductor of 50 uS into
2 GOhm (2000 MOhm and 100 dB read back within 0.1 percent), where the old bench
read 666.7 MOhm.

A 400-sample offset run at tt (``signoff sim signoff/az1.toml offset
--schematic --samples 400``, outside CI) gave sigma 0.703 and 0.731 mV and means
of 0.007 and 0.010 mV at vcm 0.3 and 1.0 V.

The short-cascode patch was run on a copy with ``signoff sim signoff/az1.toml
ac --schematic`` at three corners:

.. list-table::
   :header-rows: 1

   * - Corner, vcm
     - Clean, MOhm
     - NMOS cascodes at 0.15 um, MOhm
     - PMOS cascodes at 0.15 um, MOhm
   * - tt, 0.3 V
     - 1051.2
     - 91.6
     - 319.4
   * - tt, 1.0 V
     - 1107.4
     - 105.9
     - 308.2
   * - ss_hot, 0.3 V
     - 891.9
     - 54.0
     - 83.9
   * - ss_hot, 1.0 V
     - 1282.2
     - 128.3
     - 83.1
   * - ff_cold, 0.3 V
     - 851.2
     - 93.8
     - 232.6
   * - ff_cold, 1.0 V
     - 861.8
     - 101.1
     - 222.9

Every run was valid (residuals at most 0.21 mV at inn and 0.007 mV at out).
Splitting the clean output resistance by the current of each side gave 1.15 to
1.86 GOhm on the NMOS side and 2.35 to 4.0 GOhm on the PMOS side (12.7 to
28 GOhm with the mirror gate held), so the NMOS cascodes set it and carry the
fault. A PMOS cascode at 0.15 um also misses the row at ss_hot. In
``signoff run signoff/az1.toml`` the faults check caught short_cascode by
spec:output_resistance/schematic (54.0 MOhm at ss_hot, vcm 0.3 V) and
swapped_table_axes by the prediction check ("outside their tolerance").

Gate runs
---------

``make az1`` (2026-12-23) ran ``arnsize size targets/az1.yaml``, which
simulated the sized schematic at the three corners and the ten crossings of
the target at vcm 0.3 and 1.0 V (26 decks, 161 CPU-seconds) and passed the
gate before layout (user guide, page Sizing AZ1, section The gate before
layout). The runs at the crossings are summarised in the user guide's page
Crossings. The sizing that it wrote is attempt 1 of that page's section Gate
attempts. The sizing before it missed the gate's noise figure with
45.69 nV/rtHz at ss_hot, vcm 1.0 V.

tests/test_gate_built.py runs six of these decks in ``make test``: tt, ss_hot,
ff and fs at 1.62 V, 125 C, and ss and ff at 27 C, 1.8 V with the reference
20 percent high, all at vcm 0.3 V. It holds the gate's headroom at tt to the
prediction within 25 mV (the largest difference was 2.5 mV, at the NMOS
cascode), and prints the figures of findings 7, 9 and 23. Its cases for the
fs crossing are listed misses (strict xfail), since the pair is in triode
there.

``python3 tests/runs/offset_means.py`` (2026-12-23, outside CI, about two
minutes on three cores) ran the offset bench's circuit with the kit's mismatch
models at tt, 40 samples with seeds 1 to 40 at each level, the same draw at
both levels. It first showed that a seed repeats its draw and that two seeds
differ.

.. list-table::
   :header-rows: 1

   * - vcm
     - Mean
     - Sigma
     - Mean minus and plus 3 sigma
   * - 0.3 V
     - -0.029 mV
     - 0.548 mV
     - -1.672 and +1.614 mV
   * - 1.0 V
     - -0.031 mV
     - 0.564 mV
     - -1.723 and +1.661 mV

The means lie 0.002 mV apart, and the extremes equal the ones that
``signoff sim signoff/az1.toml offset --schematic`` printed in ``make check``
on the same day. ``python3 tests/runs/crossing_sweep.py`` made the vcm sweep of
finding 15 (user guide, page Crossings).

Linear prediction runs
----------------------

The cell netlist build/az1/az1.spice was written by xschem in LVS mode, where
the kit's symbols leave out the drain and source areas. It is now written
outside LVS mode with its continuation lines joined, so every finger carries
the areas and perimeters of its symbol (tests/test_netlist_areas.py finds them
on all 117 instances). The pair's LVS in ``signoff run signoff/az1.toml --only
lvs`` matched 3 devices and 6 ports with either netlist, because netgen's setup
for the kit drops those properties. ``signoff sim signoff/az1.toml ac
--schematic`` on the committed sizes (2026-12-23) gave:

.. list-table::
   :header-rows: 1

   * - Corner, vcm
     - Without areas: UGB, phase margin
     - With areas: UGB, phase margin
   * - ss_hot, 0.3 V
     - 3.328 MHz, 26.75 deg
     - 3.191 MHz, 23.25 deg
   * - ss_hot, 1.0 V
     - 3.332 MHz, 31.42 deg
     - 3.228 MHz, 28.23 deg
   * - tt, 0.3 V
     - 3.783 MHz, 28.96 deg
     - 3.674 MHz, 25.95 deg
   * - tt, 1.0 V
     - 3.754 MHz, 33.03 deg
     - 3.666 MHz, 30.31 deg
   * - ff_cold, 0.3 V
     - 4.259 MHz, 28.30 deg
     - 4.161 MHz, 25.93 deg
   * - ff_cold, 1.0 V
     - 4.228 MHz, 31.99 deg
     - 4.147 MHz, 29.82 deg

The DC gain and the output resistance moved by less than 0.03 percent. The
review's 31.5 and 28.2 degrees were measured on the sizing before attempt 1 of
the gate, and the drop of 3.3 degrees is about the same on today's sizing.

The prediction then moved from pole formulas to one linear circuit of the
whole OTA with every entry of each finger group's capacitance matrix and its
gate overlaps, and the tail's current is read at its drain voltage (user
guide, page Sizing AZ1, section Predicted and simulated loop). In the run of
``arnsize check`` with the logs of ``make check`` (2026-12-23) all 330
comparisons, the phase margin among them, were within tolerance, with the
phase margin 0.7 to 1.4 degrees high and the UGB at most 0.6 percent high. The
pole formulas had predicted 50.6 degrees at ss_hot, vcm 0.3 V, where the
schematic without areas gave 26.7.

An ac run of one nfet_01v8 finger of 4/4 um (tests/test_tables_simulated.py,
2026-12-23) showed that the kit's models keep the gate overlaps out of the
capacitance matrix that ngspice reports: its gate current per volt on the
drain was 1.57e-8 S at 2.4 MHz, where cgd alone gives 8.6e-10 S. The tables
now hold cgdo, cgso and cgbo beside the matrix.

The hand calculation of tests/test_benches.py that holds the bench's UGB to
gm over the 2 pF load within 10 percent now misses, at 11.1 percent under it
(3.674 against 4.132 MHz at tt, vcm 0.3 V), because the poles and zeros near
the UGB lower the gain there while the output node adds only about 9 fF. It
stays in the tests as a listed miss (strict xfail).

Mutation draws
--------------

Three random draws of single-line mutants were run against pytest and
``make check``: the second review's (seed 20261223, 16 mutants of the
prediction, the check, the report, the table lookup and the target reader)
caught 13, a later review's (seed 20261224, 16 mutants of the linear
circuit, the gate, the prediction, the check and the noise model) caught 12 by
pytest and 13 with ``make check``, and the fourth draw (seed 20261226, 16
mutants weighted by line count over the bias solve, the linear circuit, the
prediction, the gate, the check, the lookup, the splines, the layout check,
the cell layout, the cells and the noise model's model and bounds) was caught
12 times by pytest, 5 of them by an assertion on a value and 7 only by an
exception, while the check caught nothing that pytest missed. Each survivor is now a patch under
tests/mutants/ that a test applies to a copy of the package (tests/planted.py)
and runs the tests that guard it on, and each such run must fail. The copy
without a patch must pass the same tests. A draw's line that no longer exists is
planted as the same fault on today's code.

.. list-table::
   :header-rows: 1

   * - Draw, survivor
     - Patch
     - Caught by
   * - 1, the check's report prints "none" under a miss list that is not empty
     - check_report_none
     - the report's text holds every predicted and simulated miss
       (tests/test_check_report.py)
   * - 1, the NMOS cascode bias stack solved as one long diode
     - bias_stack_one_diode, bias_stack_one_finger
     - every bias node within 5 mV of ngspice at tt, vcm 0.3 V
       (tests/test_bias_ngspice.py): 1.7 mV for the committed code, 9.2 mV
       (ncas) and 71.0 mV under the two patches, in the test's runs of
       2026-12-23
   * - 1, the offset sensitivity multiplied by the gate source's step
     - check_offset_step
     - equivalent in the product, see below
   * - 2, the poles and zeros kept below ten over the UGB
     - predict_roots_limit
     - a pole and a zero each just inside and just outside ten times the UGB
       (tests/test_predict_parts.py)
   * - 2, the noise corner interpolated across two steps
     - predict_noise_corner_step
     - white plus 1/f noise with a 1 kHz corner on a grid of 3 points a
       decade, held within 1 percent of the exact 980.4 Hz, where the code
       gives 983.4 Hz and the mutant 1131.9 Hz (both worked out for the
       test's grid and checked in its runs of 2026-12-23)
   * - 2, the gate's limit text None
     - gate_limit_none
     - the limit text of a lower and an upper figure, and the gate report's
       header and stop lines (tests/test_gate.py)
   * - 2, ``misses`` returns None
     - check_misses_none
     - the miss lists of lines in both orders and of none, and the verdict
       (tests/test_check_report.py)
   * - 4, a bias stack's lower finger takes the net below it as its drain
       (``sources[step - 1]``)
     - bias_stack_lower_source
     - every bias node within 5 mV of ngspice at tt, vcm 0.3 V for the test
       case with a three-finger NMOS cascode bias stack
       (tests/test_bias_ngspice.py): ncas 2.6 mV and fp 1.2 mV from ngspice
       for the committed code, ncas 0.9457 V and fp 0.3144 V against
       ngspice's 0.9969 and 0.3576 V under the patch, in the test's runs of
       2026-12-23
   * - 4, the spline basis stacked along axis 1 instead of the last axis
     - spline_basis_axis
     - the four cubic B-splines and their slopes at the middle of uniform
       knots (1/48, 23/48, 23/48, 1/48 and -1/8, -5/8, 5/8, 1/8) for a
       scalar, a row and a grid of points (tests/test_spline.py)
   * - 4, exception only: the missing table's error
     - lookup_missing_path
     - the error names the table's file (tests/test_tables_units.py)
   * - 4, exception only: the set of arrays a table must hold
     - lookup_missing_noise
     - a table lacking any one array is refused with a TableError that names
       it (tests/test_tables_units.py)
   * - 4, exception only: the pbias diode's current
     - bias_pbias_unit
     - the pbias diode is a tail finger that carries the reference current
       within 1 ppm at every condition (tests/test_bias_solve.py)
   * - 4, exception only: the finiteness check of the node rows
     - linear_rows_finite_negated
     - finite rows are returned at their values worked out from the circuit,
       and rows that overflow raise (tests/test_linear.py)
   * - 4, exception only: the layout check's well and substrate nets
     - layout_check_bodies
     - the built pair's n-well is tied to tail and its substrate to vss, and
       the cascodes without their p-taps are refused although their n-taps
       stay (tests/test_layout_check.py)
   * - 4, exception only: a crossing level's name and process
     - gate_crossing_swapped
     - every crossing level of the target carries its own name, process,
       temperature, supply and reference factor (tests/test_gate.py)
   * - 4, exception only: the fast path's return of the rows solved together
     - linear_rows_always_direct
     - AZ1's six circuits keep their own sweep and rows, with direct solves
       only at the check points (tests/test_linear.py)

The four mutants of the first draw that only ``arnsize check`` caught are
planted too, each as the nearest single-line change on today's code, since the
draw did not record the lines: check_gm_scaling and check_lookup_scaling
(gm compared in microsiemens from hand values), predict_offset_degeneration
(the offset sum of stub points with a degeneration factor of 3 against a
hand sum of 2.1213 mV sigma) and predict_noise_fingers (every current, noise
density and capacitance of a group scaled by its finger count).

The fourth draw's record gives the two survivors' lines and changes, and for
the seven lines caught only by an exception what each line produces, not the
changed text. Each of those seven is planted as the single-line change at
that line that no value test of the time saw (the patch header says what a
user would see). Two further mutants of that draw, in the cell layout (every
nfet column started at x minus its gap, and the ring's half width doubled in
the placement), still give cells that are clean in DRC, and they change the
committed layout scripts, so sign-off's rebuilt check catches them and no
project test repeats that check.

The same draw built the gate's crossing levels with name and process swapped,
so that every crossing run was void, and ``arnsize size`` listed each as a
crossing miss, wrote the sizes and exited 0. A crossing run that cannot be
judged now stops the tool with exit code 1 and names the run's folder, and a
crossing that ran and missed stays a listed miss. tests/test_gate.py holds
both on two stored run folders under tests/fixtures/gate (the swapped level,
where ngspice exits 1, and fs, 1.62 V, 125 C at vcm 0.3 V, which misses), and
on copies of the second log with a figure missing, a figure unreadable, the
servo's residual out of range and the log garbled.

The gate block of the target file came with three planted patches of its
own, run the same way: gate_not_strict (a gate figure may equal its row),
gate_offset_ratio_three (the sigma may reach a third of the offset row) and
gate_headroom_fixed (headroom judged against a fixed 50 mV). The reader's
just-past cases in tests/test_gate_target.py catch the first two, and the
headroom case of the test that changes each gate value in a copy of the target
(tests/test_gate.py) catches the third.

The offset-sensitivity mutant of the first draw is equivalent in the product.
The check divides the input's move by the gate source's step in mV, and at the
check's step of exactly 1 mV dividing and multiplying by 1.0 give the same
value. A test now sets the step to 2 mV on stub figures, where the mutant is
off by the square of the step, so the patch fails that test, but no run of the
product can tell the two apart while the step stays 1 mV.

On today's code the bias-stack patches also fail the bias solve's tests
against the stored figures of the old solver, and ``arnsize check`` still
passes with them, every folding node 8.6 to 9.5 mV low against its 15 mV
tolerance (a run of the check on a patched copy, 2026-12-23). Only the new
test against ngspice holds the stack to a second simulation.

How a finding is closed
-----------------------

When you make the run that a finding names, summarise its output in this
document and change the finding's state to "closed by RUN", with the run's name
and its figure. Make that change in the same commit as the summary. A run that
misses keeps the finding open, and its figure is written into the state. A
finding is never closed by argument alone.
