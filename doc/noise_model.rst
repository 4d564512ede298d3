Noise model of the stabilized buffer
====================================

``arnsize noise-model`` shows what AZ1's white noise becomes at the output of
the auto-zero stabilized buffer. Plain auto-zeroing raises the low-frequency
density to sqrt(5) en, a chopped loop with phase 3 brings it down to
sqrt(3) en, and a longer phase 1 lowers it further. The model gives these
ratios from the phases of the two loops, with AZ1's white noise density enA
and BUF's enB as its inputs, so you can see what a sizing of AZ1 costs at the
buffer's output before the buffer exists.

How the model works
-------------------

The model steps once an auto-zero period (fAZ = 15 kHz). Each period it draws
the averages of AZ1's and BUF's white noise over phase 1 and over phase 2
(a1, a2, b1 and b2). An average of white noise of density en over a time t has
a variance of en^2/(2t), so a phase 1 of duty cycle d gives a1 the variance
enA^2 fAZ/(2d).

- In phase 1 the first loop senses BUF's error through AZ1 and moves the held
  correction on nodes GH by k times what AZ1 sees (BUF's error, AZ1's own
  noise and AZ1's correction on EF). The loop speed k is the fraction of the
  error corrected in one period.
- In phase 2 GH is held and BUF's error is its phase 2 noise plus GH. The
  second loop auto-zeroes AZ1 and moves EF by k times AZ1's own error.
- With chopping, AZ1's contribution to GH is inverted every period.
- With phase 3, EF is not updated in the phase 2 that falls inside a chopping
  period, so EF stays the same through both halves of the chopping period.

BUF's error over a period is d times its phase 1 value plus (1 - d) times its
phase 2 value. Where the loop is chopped, the error is averaged over each
chopping period (two auto-zero periods) before its density is estimated, so
the chopped EF term cancels.

The density is the mean of Welch's estimate (scipy.signal.welch, Hann window,
no detrending) over the bins from the first non-zero frequency up to
k fAZ/40. The edge lies well inside the loops' bandwidth, because the loops'
own response inside the band pulls the estimate low. The Welch segment is the
shortest power of two that puts 16 bins in the band, and a run must hold at
least 16 segments. At k = 0.1 this takes 131072 periods, and the default of
2000000 periods gives 244 segments. Each of a1, a2, b1 and b2 has its own
random stream spawned from the seed, so a seed gives the same sequence
whatever the block size of the run.

Running it
----------

One run prints a progress line for each block of 524288 periods, then the
band, the density and its ratio to en (``--en``, which is enA)::

    arnsize noise-model --mode chop-phi3 --duty 0.75 --en 13.864 --seed 1

.. list-table::
   :header-rows: 1

   * - Option
     - Meaning
     - Default
   * - ``--mode``
     - ``az`` (plain auto-zeroing), ``chop`` (chopped loop) or ``chop-phi3``
       (chopped loop with phase 3)
     - none, required for one run
   * - ``--duty``
     - duty cycle of phase 1, strictly between 0 and 1
     - none, required for one run
   * - ``--en``
     - AZ1's white noise density enA in nV/rtHz, above 0
     - none, required for one run
   * - ``--en-buf``
     - BUF's white noise density enB in nV/rtHz, 0 or more
     - the value of ``--en``
   * - ``--loop-speed``
     - loop speed k, in (0, 1]
     - 0.7
   * - ``--seed``
     - seed of the noise streams
     - none for one run, 1 with ``--table`` and ``--check``
   * - ``--periods``
     - number of auto-zero periods
     - 2000000
   * - ``--table``
     - the table below and its plot
     -
   * - ``--check``
     - the bounds below, exit 1 when one is missed
     -
   * - ``--plot``
     - file of the plot written by ``--table``
     - build/noise_model/duty.png

A setting that the model cannot run stops with exit code 2 and a message that
names the value: a density that is not a finite number, zero or negative, a
duty cycle of 0, 1 or outside, a loop speed outside (0, 1], a negative seed,
fewer periods than the band needs, an odd period count for a chopped mode, a
density so large that the estimate overflows, or a plot that is not a .png
file or cannot be written. An unknown mode, an option that does not parse, or
an option that the chosen task would ignore stops in the same way.

The model beside the paper
--------------------------

``arnsize noise-model --table`` (seed 1, 2000000 periods, loop speed 0.7, the
run of 2026-12-23 in ``make test``) prints the three modes at 50 percent duty
and chop-phi3 at 50, 62.5, 66.7 and 75 percent, with en = 31/sqrt(5) =
13.864 nV/rtHz for both AZ1 and BUF. The paper gives no en, so it is taken
from the paper's plain auto-zero figure, and the first row agrees with the
paper by construction.

.. list-table::
   :header-rows: 1

   * - Mode
     - Duty, %
     - Model, nV/rtHz
     - Model / en
     - Hand calculation / en
     - Per-phase average / en
     - Paper, nV/rtHz
   * - az
     - 50
     - 30.87
     - 2.226
     - 2.236
     - 1.732
     - 31
   * - chop
     - 50
     - 26.17
     - 1.887
     - 1.892
     - 1.732
     -
   * - chop-phi3
     - 50
     - 23.91
     - 1.725
     - 1.732
     - 1.732
     - 25
   * - chop-phi3
     - 62.5
     - 20.48
     - 1.477
     - 1.483
     - 1.658
     -
   * - chop-phi3
     - 66.7
     - 19.53
     - 1.408
     - 1.414
     - 1.633
     -
   * - chop-phi3
     - 75
     - 17.83
     - 1.286
     - 1.291
     - 1.581
     - 20

The per-phase average is the paper's reasoning in numbers: sqrt(2) en in
phase 1 and 2 en in phase 2, averaged in power, sqrt(2d + 4(1 - d)) en. The
plot, build/noise_model/duty.png, shows the density over en against the duty
cycle with the sqrt(2), sqrt(3) and sqrt(5) lines, the hand calculation, the
per-phase average, the bounds of the duty-cycle trend and the paper's points.

The model departs from the paper with chopping and phase 3. At 50 percent it
gives 23.91 nV/rtHz (1.725 en) where the paper measured 25 nV/rtHz
(1.803 en), and at 75 percent 17.83 nV/rtHz (1.286 en) where the paper
measured 20 nV/rtHz (1.443 en). The paper's 75 percent figure lies between
the model and the per-phase average (1.581 en). The model takes each phase's
noise as an ideal average and has no settling in phase 2, and the paper does
not say what sets its figure, so this page claims no cause for the
difference.

The hand calculation
--------------------

With the loops settled inside the band, AZ1's phase 1 average adds
enA^2/d to the density in power, its sample on EF adds enA^2/(1 - d) where it
is not chopped away, and BUF's two phases add enB^2 (1 - d)/d.

.. list-table::
   :header-rows: 1

   * - Mode
     - Density squared
     - At d = 0.5, enA = enB = en
   * - az
     - enA^2/d + enA^2/(1 - d) + enB^2 (1 - d)/d
     - 5 en^2
   * - chop-phi3
     - enA^2/d + enB^2 (1 - d)/d
     - 3 en^2
   * - chop
     - as chop-phi3, plus k^2/(2 - k)^2 enA^2/(1 - d)
     - 3.580 en^2 at k = 0.7

At k = 1 and d = 0.5 the model's error in each period equals the hand
calculation's -a1 + a2 (of the period before) + (b2 - b1)/2 for plain
auto-zeroing, and tests/test_noise_model.py compares the two sequences
period by period. The formulas are not part of the model, which only steps the
phases.

Bounds
------

``arnsize noise-model --check`` holds the model to the ratios of the hand
calculation within 5 percent and to the duty-cycle trend. It prints every
bound with its figure and ends with the count met, with exit code 1 when one is
missed. Its run of 2026-12-23 (seed 1, 2000000 periods) gave:

.. list-table::
   :header-rows: 1

   * - Bound
     - Model / en
     - Expected / en
     - State
   * - az at k = 0.1, 0.3 and 1
     - 2.2166, 2.2154, 2.2320
     - 2.2361 within 5 %
     - met
   * - chop-phi3 at k = 0.1, 0.3 and 1
     - 1.7501, 1.7268, 1.7324
     - 1.7321 within 5 %
     - met
   * - chop at k = 0.7
     - 1.8873
     - 1.8921 within 5 %
     - met
   * - duty trend, chop-phi3 at k = 0.7, 50 to 75 %
     - 1.7249, 1.4771, 1.4084, 1.2859
     - falling, at least 1.3435, ending at 1.3435 to 1.5731
     - missed

The duty-cycle trend must fall at every step from 50 to 75 percent, stay at or
above 0.95 sqrt(2) en (1.3435 en) and end between that and the midpoint of
sqrt(2) en and sqrt(3) en (1.5731 en). The model falls as it should and
follows (2 - d)/d en^2, but that crosses sqrt(2) en at d = 2/3 and reaches
1.291 en at 75 percent, below the floor. The trend is therefore missed by the
model of ideal phases, and the miss stands in signoff/pending as
arnsize:noise_model:duty_trend with its figure. A model of the settling of
phase 2 is not built.

The integrator resistor's body noise, which ngspice's .noise does not see, is
meant to enter the model as an input of its own. It belongs to the integrator
of release 3 and is not an input yet, which signoff/pending also lists.
