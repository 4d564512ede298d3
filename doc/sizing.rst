Sizing AZ1
==========

``arnsize size targets/az1.yaml`` sizes AZ1, a PMOS-input folded-cascode OTA
with a low-voltage cascode mirror load, from the designer's choices in the
target file and the gm/ID tables. It writes design/az1/az1.sizes.yaml, prints
every specification row at each corner and input level with its predicted
value and margin, then the headroom of each device role, the noise share of
each role and the miss list. ``arnsize views design/az1/az1.sizes.yaml`` then
writes the schematic, the symbol and the four sign-off testbenches.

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
     - single-ended output, held at 0.9 V by the benches
   * - ibias
     - input
     - reference current of 0.4 uA, sunk by the block from a source at vdd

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

The tail (16 units, 6.4 uA) feeds the input pair of pfet_01v8_lvt in its own
well. Each folding sink (10 units, 4.0 uA) is a moderate-inversion nfet_01v8
over a long nfet_01v8 in triode that shares its gate, and carries its input
device's 3.2 uA and a cascode branch of 0.8 uA. The input device on inn drives
the output side, so a rise of inp raises out. No resistor and no gain booster
is used.

Every finger is its own instance in the schematic, so that each draws its own
mismatch sample. A series stack of fingers is drawn as its fingers in series
with one gate.

The target file
---------------

The target names the limits file, the load, the output level, the input levels
and the crossings, and gives each device role its model, finger width, length
and one of current, gm/ID or current density. No limit is written in the
target.

.. list-table::
   :header-rows: 1

   * - Role
     - Choice in targets/az1.yaml
     - What the tool derives
   * - input_pair
     - L 6 um, 3.2 uA, gm/ID 15.45 /V at tt
     - 16 fingers of 10 um, rounded to an even count for the two rows
   * - tail
     - L 2 um, 6.4 uA
     - 16 unit fingers of 4 um
   * - sink
     - L 6 um, 4.0 uA
     - 10 unit fingers of 4 um, and a 0.8 uA cascode branch
   * - degeneration
     - L 12 um
     - one finger of 1 um under each sink finger
   * - nmos_cascode
     - L 4 um, 0.1 uA/um
     - 2 fingers of 4 um
   * - pmos_cascode
     - L 4 um, 0.05 uA/um
     - 4 fingers of 4 um
   * - mirror
     - L 2 um, 0.05 uA/um
     - 4 fingers of 4 um
   * - ncas_bias
     - L 6 um, 2 in series
     - one stack of 1 um fingers
   * - pcas_bias
     - L 12 um
     - one finger of 1 um

A target that is garbled, names a missing limits file or a kit that is not on
this machine, misses a choice, or asks for currents that are not whole numbers
of the reference stops the tool with a message and exit code 2.

How the prediction works
------------------------

The tool solves the node voltages from the tables with the mirrors taken as
ideal: the reference diode and its degeneration drop, the bias diodes (a series
stack finger by finger, its lower fingers in triode), the folding nodes under
the NMOS cascodes, the mirror gate and the common source of the pair at each
input level. It then reads every device's operating point and forms the output
resistance, the DC gain, the UGB into the load with the folding-node pole and
the mirror's pole and zero, the input-referred noise from each device's white
and 1/f drain noise, and the offset from each matched pair's threshold spread
and transconductance.

The pair's output conductance is counted once at the folding node. Half of it
loads the folding node directly, since the source of the input device sees the
other device's 1/gm, and the other device returns the other half to the output
through the mirror.

Schematic runs
--------------

The table gives the figures of ``signoff sim signoff/az1.toml BENCH --schematic``
for the committed sizes (``make check``, 2026-12-22), with the worst corner and
level of each row, beside the tool's prediction at the same point
(``arnsize size targets/az1.yaml``, same day).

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
     - 91.82 dB
   * - output resistance
     - at least 150 MOhm
     - 851.1 MOhm
     - ff_cold, 0.3 V
     - 852.7 MOhm
   * - integrator ripple
     - at most 100 nV
     - 52.66 nV
     - ss_hot, 0.3 V
     - 51.30 nV
   * - white noise
     - at most 50 nV/rtHz
     - 45.69 nV/rtHz
     - ss_hot, 1.0 V
     - 44.65 nV/rtHz
   * - UGB into 2 pF
     - at least 2 MHz
     - 3.23 MHz
     - ss_hot, 1.0 V
     - 2.97 MHz
   * - offset, mean and 3 sigma
     - within 4 mV
     - 2.38 mV (sigma 0.77 mV)
     - tt, 1.0 V, 40 samples
     - 2.08 mV (sigma 0.69 mV)
   * - phase margin (stretch)
     - at least 60 deg
     - 31.5 deg
     - ss_hot, 0.3 V
     - 55.1 deg
   * - 1/f corner (stretch)
     - at most 10 kHz
     - 5.03 kHz
     - ff_cold, 1.0 V
     - 5.04 kHz
   * - DC gain at the range edges (stretch)
     - at least 75 dB
     - 84.74 dB
     - tt, 1.3 V
     - 95.08 dB

Every binding row is met on the schematic at the three corners and both input
levels. The gate before layout is met for gain (91.59 dB against 88 dB), UGB
and offset, and missed for noise (45.69 nV/rtHz at ss_hot against 45), which
stands in signoff/pending.

Note that the ac bench's servo sensed the output through its 1 GOhm resistor
until this change, so the resistor loaded the output. Every output resistance
and DC gain measured before then reads low: 512.5 MOhm and 87.94 dB at tt,
vcm 0.3 V, against 1051 MOhm and 94.18 dB with the resistor behind a buffer.
The figures above come from the buffered bench.

The phase margin is predicted about 20 degrees too high, because the
prediction leaves out poles that the schematic shows near the UGB. At vcm 1.3 V
the tail leaves saturation, which the prediction does not model, so its gain
there is 10 dB high. Neither figure is held by the prediction check.

The mirror devices are 32 um2 each, half the 64 um2 of Architecture's starting
budget, because their gate capacitance sets the pole that limits the phase
margin. The offset still meets the gate: 0.77 mV of sigma in the schematic runs
against 1.0 mV.

A first sizing with cascode branches of 0.6 uA and an 8 um NMOS cascode gave a
phase margin of only 3.6 to 8.4 deg, so the committed sizing uses 0.8 uA
branches and 4 um cascodes.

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

In that ``make check`` run, all 324 comparisons were within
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
     - -7.3 percent
     - ss_hot, 1.0 V (mirror)
   * - output resistance
     - +6.0 percent
     - ss_hot, 1.0 V
   * - UGB
     - -9.3 percent
     - ss_hot, 0.3 V
   * - white noise
     - -2.3 percent
     - ss_hot, 1.0 V
   * - folding node
     - +7.4 mV
     - ss_hot, 1.0 V
   * - offset sigma
     - -3.6 percent
     - ss_hot, 1.0 V

The eight decks took 62 CPU-seconds. The summed offset sigma was compared once,
outside CI, with a 400-sample run of the offset bench
(``signoff sim signoff/az1.toml offset --schematic --samples 400``, 422
CPU-seconds): 0.691 against 0.703 mV at vcm 0.3 V and 0.715 against 0.731 mV at
1.0 V, 1.8 and 2.2 percent low.

Two planted faults guard the check and the output resistance row. With the
table lookup's gate and drain voltage axes swapped, no prediction can be made
and the lookup at the simulated bias misses by up to 3000 percent, so the check
fails. With the NMOS cascodes at the kit's least length of 0.15 um, the output
resistance falls to 54 to 128 MOhm, below its 150 MOhm limit at every corner.
