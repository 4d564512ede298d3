gm/ID tables
============

Every sizing step of arnsize starts from its own gm/ID tables. A table holds
one device of the kit (nfet_01v8, pfet_01v8 or pfet_01v8_lvt) at one corner
and one finger width, swept by ngspice 45 through the kit's combined library
(libs.tech/combined/sky130.lib.spice under ``$PDK_ROOT``). You build them
with::

    arnsize tables targets/az1.yaml

which sweeps every corner of the limits file that the target names, at every
finger width that the target's device roles use, and writes
``build/tables/CORNER/DEVICE_wWIDTH.npz``. ``make tables`` runs the same
command, and ``make test`` and ``make az1`` run it first. A sizes file can
stand in for the target, together with ``--limits``.

Corners and crossings
---------------------

The corners come from the limits file as process and temperature. Supply and
passives do not enter a table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Temperature
   * - tt
     - tt
     - 27 C
   * - ss_hot
     - ss
     - 125 C
   * - ff_cold
     - ff
     - -40 C

A crossing is added on the command line as ``PROCESS:TEMP``, for example
``--crossing sf:-40 --crossing fs:125``, and lands in a folder named after it
(``sf_m40c``, ``fs_125c``). A run of
``arnsize tables targets/az1.yaml --crossing sf:-40`` (2026-12-22) gave the
input device of AZ1 (10 fingers of 10/4 um pfet_01v8_lvt at 3.25 uA and 0.3 V
of drain voltage) a source-gate voltage of 0.756 V at sf and -40 C, against
0.403 V at ss_hot, as ``arnsize lookup`` read it.

The sweep
---------

Each table is one ngspice process with one thread, in its own run folder under
``build/tables/runs/``. The deck holds one finger for each length and gate
voltage, with the drain and source areas that the kit's xschem symbol gives a
finger of that width. A dc sweep then steps the drain and bulk voltages, and
a ``.noise`` run at each point of a coarser drain and bulk grid reads every
finger's own drain-noise contributions. The drain currents are summed into a
noiseless 1 Ohm resistor by current-controlled current sources, so each
finger's noise reaches the output with a gain of exactly 1. The jobs are
spread over the cores that the process may use (``--jobs`` sets the number),
and each job prints a line when it ends.

.. list-table::
   :header-rows: 1

   * - Axis
     - Values
   * - Length
     - 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4, 6, 8 and 12 um (``--lengths`` for others)
   * - Gate-source voltage
     - 25 mV to 2.0 V in 25 mV steps
   * - Drain-source voltage
     - 25 mV to 2.0 V in 25 mV steps
   * - Source-bulk voltage
     - 0, 0.2, 0.4, 0.6 and 0.8 V
   * - Noise grid, drain-source voltage
     - 0.05, 0.1, 0.15, 0.2, 0.3, 0.45, 0.65, 0.9, 1.2, 1.6 and 2.0 V
   * - Noise grid, source-bulk voltage
     - 0, 0.4 and 0.8 V

Voltages and currents are stored as magnitudes, so a pfet reads like an nfet.
The finger width is the one the layout draws, because gds per unit width
changes with it. The sizes record the number of fingers and the finger width
of every device, and the lookup refuses a width that no table holds.

Contents
--------

Each value is for one finger.

.. list-table::
   :header-rows: 1

   * - Array
     - Quantity
     - Source
   * - id, gm, gds, gmb
     - drain current and conductances
     - dc sweep
   * - vth, vdsat
     - threshold and saturation voltage
     - dc sweep
   * - cgg, cgs, cgd, cgb, cdg, cdd, cds, cdb, csg, csd, css, csb
     - the capacitance matrix of gate, drain and source, each entry
       C_xy = dQx/dVy with the sign that ngspice reports
     - dc sweep
   * - capbd, capbs
     - drain and source junction capacitance to the bulk
     - dc sweep
   * - cgso, cgdo, cgbo
     - gate overlap capacitance to source, drain and bulk
     - dc sweep
   * - sid_white
     - drain-noise current density at 100 kHz less its 1/f part (A^2/Hz)
     - ``.noise``
   * - sid_flicker, sid_flicker_10k
     - 1/f part of the drain-noise current density at 100 Hz and 10 kHz
     - ``.noise``

The matrix is not symmetric. In saturation cdg is large and cgd is nearly zero
(one pfet_01v8_lvt finger of 10/6 um at 0.21 uA and 0.71 V, tt: cdg -31.6 fF
and cgd -0.011 fF, with gm 3.24 uS, as ``arnsize lookup`` reads the tables of
2026-12-23), so its drain current lags the gate voltage by 8.4 degrees at
2.4 MHz. The bulk's row is not stored, because every column of the matrix
sums to zero. The kit's models keep the gate overlaps out of the matrix, and
ngspice reports them apart, so the table holds them too. Left out, they would
hide most of the gate-drain coupling of a saturated nfet: one 4/4 um finger of
nfet_01v8 passed 1.57e-8 S of gate current per volt on its drain at 2.4 MHz in
an ac run, where cgd alone gives 8.6e-10 S (tests/test_tables_simulated.py,
2026-12-23). The linear circuit of the prediction stamps
every entry and the overlaps (page Sizing AZ1). Tables of the earlier format, which held only cgg, cgd, cdd and
the drain junction, are refused with a message that names the format.

The white density is what the kit gives, and it is well above 4kT(2/3)gm. The
lookup reports it as gamma, the white density over 4kT gm. For nfet_01v8,
2 fingers of 4/6 um at 4 uA and 0.9 V read 1.32 pA/rtHz and gamma 2.2 at tt
(``arnsize lookup`` on the tables of ``make tables``), in line with the design
review's 1.31 pA/rtHz.

The header of each table holds the corner, the finger width, the grid, the
usable current-density range of each length, and the threshold spread of one
finger at each length. The spread is the kit's matching constant over
sqrt(L W), with the geometric factor that the kit's delvto expression puts on
nfet_01v8 (10.89 mV um for pfet_01v8_lvt, 5.856 mV um for pfet_01v8 and
3.356 mV um for nfet_01v8). A device of n fingers has sigma(VTH) smaller by
sqrt(n).

Usable range
------------

pfet_01v8 shows a bump in gm/ID at very low current density, where gm/ID
rises again as the current falls (near 5 nA/um at L = 4 um, tt). The floor of
each sweep is therefore the density just above the last point where gm/ID
does not fall as the gate voltage rises, and the floor of a length is the
highest over its sweeps. The ceiling is the density at 2.0 V of gate voltage,
the lowest over the saturated sweeps (at least 0.3 V of drain voltage). Both
stand in the header, and the lookup refuses a point outside them. Between two
table lengths the tighter range of the two applies.

.. list-table::
   :header-rows: 1

   * - Device at tt
     - Usable density at L = 4 um
   * - nfet_01v8, W = 4 um
     - 9.8e-14 to 1.75e-5 A/um
   * - pfet_01v8, W = 4 um
     - 1.23e-8 to 3.2e-6 A/um
   * - pfet_01v8_lvt, W = 10 um
     - 1.14e-12 to 6.24e-6 A/um

Lookup
------

The lookup interpolates each (length, source-bulk) slice with a cubic spline
over drain and gate voltage. It works on the logarithm of the currents,
conductances, gate capacitance and noise densities, because they span decades
below threshold. Between slices it interpolates linearly in source-bulk
voltage and in the logarithm of length. You give the inversion level as gm/ID,
as current density or as a gate voltage, and the inverse (the gate voltage of
a current density or of a gm/ID) is solved on the same splines.

::

    arnsize lookup --corner tt --model pfet_01v8_lvt --finger-width 10 \
        --fingers 10 --length 4 --vds 0.6 --gm-id 15

prints ``name = value`` lines: the gate voltage, ID, ID/W, gm, gm/ID, gds,
gm/gds, gmb, VTH, VDSAT, the capacitances, both noise densities, the 1/f
slope, gamma and sigma(VTH) of the whole device.

Checks against ngspice
----------------------

The tables are compared with second simulations in the project's tests
(``python3 -m pytest -s tests/test_tables_simulated.py`` on the tables of
``make tables``, 2026-12-22). Each point below was simulated directly in
ngspice and looked up in the table, off the table's voltage grid where the
column says so.

.. list-table::
   :header-rows: 1

   * - Figure
     - Point
     - Table against ngspice
   * - ID, gm, gds (limit 2 %)
     - nfet_01v8 4/2, pfet_01v8 4/4 (gm/ID 12) and pfet_01v8_lvt 10/8
       (50 nA/um) at tt, nfet_01v8 4/2 at ss_hot, each at 0.6125 V drain and
       0.1 V bulk voltage (off the grid)
     - within 0.1 %
   * - gds of 10 fingers (limit 5 %)
     - pfet_01v8_lvt 10 fingers of 10/4 um at 3.25 uA, as the schematic writes
       it (W = 10, mult = 10)
     - 0.0 % (and 0.0 % for one instance of W = 100, nf = 10)
   * - White drain noise (limit 5 %)
     - nfet_01v8 2 fingers of 4/6 at 4 uA, pfet_01v8 2 of 4/4 at 2 uA,
       pfet_01v8_lvt 10 of 10/4 at 3.25 uA, single-device ``.noise`` at 10 MHz
     - 0.0 %, with gamma 2.20, 0.93 and 0.71
   * - Drain noise at 100 Hz (limit 5 %)
     - the same runs
     - 0.0 %
   * - Drain current per volt of gate drive at 2.4 MHz, gm and j omega cdg
       from the table against an ac run of the finger (limits 0.3 degrees of
       phase and 2 % of magnitude)
     - nfet_01v8 4/4 at 0.4 uA, 0.6125 V and 0.1 V of bulk voltage, and
       pfet_01v8_lvt 10/6 at 0.2125 uA and 0.7125 V, both off the grid
       (``tests/test_tables_simulated.py`` on the tables of 2026-12-23)
     - -0.013 and +0.002 degrees of phase (-2.738 against -2.725 and
       -8.414 against -8.416 degrees), -0.5 % and 0.0 % of magnitude
   * - Gate current per volt on the drain at 2.4 MHz, cgd and the overlap
       cgdo from the table against an ac run (limit 2 %)
     - the same two fingers
     - 0.00 % and -0.02 %
   * - sigma(VTH) (limit 15 %)
     - 200 fingers each of nfet_01v8 4/1 and pfet_01v8_lvt 10/4 in the kit's
       tt_mm section with a fixed seed
     - -5.8 % and +2.5 % (1.842 against 1.956 mV, 1.722 against 1.680 mV)

Note that the noise checks lie on the noise grid in drain and bulk voltage,
so they test the gate-voltage interpolation and the reading of each finger's
noise, not the interpolation over the coarser noise grid.

Errors
------

The tools stop with a message and a non-zero exit on a missing or garbled
table, a table whose header names another corner than the one asked for, a
length below 0.35 um, a finger width that no table holds, a point outside the
usable range or the table's voltages, and a kit that is not on this machine.
Note that the noise grid starts at 0.05 V of drain voltage, so a full
operating point (which includes the noise) is refused below it, although the
dc arrays reach down to 25 mV.

Cost
----

A table costs one ngspice start (about 4 s to load the library), a dc sweep of
880 fingers over 400 points, and 33 noise runs. In a run of
``arnsize tables targets/az1.yaml --jobs 2`` pinned to two cores
(``taskset -c 6,7``, 2026-12-22) the three corners took 127, 116 and 111 s of
ngspice CPU, 200 s of wall time for all nine tables. In the CI run of
``.ci/run`` on a clean clone pinned to two cores (2026-12-22) the table stage
took 138, 142 and 146 s of ngspice CPU for tt, ss_hot and ff_cold, and 238 s of
wall time. With the whole capacitance matrix and the gate overlaps saved (17 capacitances
in place of 4), the table stage of the CI run of ``.ci/run`` on two cores
(2026-12-23), which sweeps 15 tables (five device widths at three corners),
took 300, 234 and 197 s of ngspice CPU for tt, ss_hot and ff_cold, and 410 s
of wall time. The same command with
``--lengths`` gave the smaller rows of the table below. The cost grows about
in proportion to the number of lengths, by roughly 25 to 30 s of CPU for each
added length over the three corners, on top of the nine library loads.

.. list-table::
   :header-rows: 1

   * - Lengths
     - ngspice CPU, three corners
     - Wall time on two cores
   * - 3 (0.35, 4, 12 um)
     - 91 s
     - 53 s
   * - 6 (0.35, 1, 2, 4, 8, 12 um)
     - 167 s
     - 94 s
   * - 11
     - 355 s
     - 200 s
