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
ideal: the reference diode and its degeneration drop, the bias diodes, the
folding nodes under the NMOS cascodes, the mirror gate and the common source of
the pair at each input level. It then reads every device's operating point
and forms the output resistance, the DC gain, the UGB into the load with the
folding-node pole and the mirror's pole and zero, the input-referred noise from
each device's white and 1/f drain noise, and the offset from each matched
pair's threshold spread and transconductance. The pair's output conductance is
counted twice at the output, once directly and once through the common source
and the mirror.

Schematic runs
--------------

The table gives the figures of ``signoff sim signoff/az1.toml BENCH --schematic``
for the committed sizes, with the worst corner and level of each row, beside the
tool's prediction at the same point (``arnsize size targets/az1.yaml``).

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
     - 86.05 dB
     - ss_hot, 0.3 V
     - 87.69 dB
   * - output resistance
     - at least 150 MOhm
     - 459.8 MOhm
     - ff_cold, 0.3 V
     - 557.6 MOhm
   * - integrator ripple
     - at most 100 nV
     - 99.63 nV
     - ss_hot, 0.3 V
     - 82.54 nV
   * - white noise
     - at most 50 nV/rtHz
     - 45.69 nV/rtHz
     - ss_hot, 1.0 V
     - 44.64 nV/rtHz
   * - UGB into 2 pF
     - at least 2 MHz
     - 3.23 MHz
     - ss_hot, 1.0 V
     - 2.95 MHz
   * - offset, mean and 3 sigma
     - within 4 mV
     - 2.38 mV (sigma 0.77 mV)
     - tt, 1.0 V, 40 samples
     - 2.08 mV (sigma 0.69 mV)
   * - phase margin (stretch)
     - at least 60 deg
     - 31.5 deg
     - ss_hot, 0.3 V
     - 54.0 deg
   * - 1/f corner (stretch)
     - at most 10 kHz
     - 5.03 kHz
     - ff_cold, 1.0 V
     - 5.04 kHz
   * - DC gain at the range edges (stretch)
     - at least 75 dB
     - 80.90 dB
     - tt, 1.3 V
     - 91.34 dB

Every binding row is met on the schematic at the three corners and both input
levels. The ripple row is met with 0.4 percent to spare at ss_hot, vcm 0.3 V,
where the pair's drain-source voltage is lowest. The gate before layout is not
met: the DC gain is 86.05 to 88.27 dB against 88 dB, and the noise at ss_hot is
45.69 nV/rtHz against 45. Both stand in signoff/pending.

The prediction overstates the output resistance by 18 to 55 percent and the
phase margin by about 20 degrees, since it leaves out poles that the schematic
shows near the UGB. Holding the predictions within 15 percent is the work of the
prediction check, which is not written yet.

The mirror devices are 32 um2 each, half the 64 um2 of Architecture's starting
budget, because their gate capacitance sets the pole that limits the phase
margin. The offset still meets the gate: 0.77 mV of sigma in the schematic runs
against 1.0 mV.

A first sizing with cascode branches of 0.6 uA and an 8 um NMOS cascode gave
86.7 dB and 43.5 nV/rtHz at ss_hot, but a phase margin of only 3.6 to 8.4 deg.
The committed sizing trades 0.65 dB of gain and 2.2 nV/rtHz of noise for a
phase margin above 31 deg.
