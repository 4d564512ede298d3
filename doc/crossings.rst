Crossings
=========

The specification judges AZ1 at three corners. The crossings in the table
below are the further combinations of process, supply, temperature and
reference current that were run; they are not every combination that the
specification's ranges (1.62 to 1.98 V, -40 to 125 C) allow. AZ1 is simulated
at each of them once, outside sign-off, and a crossing that misses a row is
mended or listed in signoff/pending. The crossings come from the
``crossings`` list of targets/az1.yaml, whose hot and cold crossings all sit
at 1.62 V and none of which uses typical transistors.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Reference
   * - ss_cold_low
     - ss
     - 1.62 V
     - -40 C
     - 0.4 uA
   * - ff_hot_low
     - ff
     - 1.62 V
     - 125 C
     - 0.4 uA
   * - ss_ref_high, ss_ref_low
     - ss
     - 1.8 V
     - 27 C
     - 20 percent high, 20 percent low
   * - ff_ref_high, ff_ref_low
     - ff
     - 1.8 V
     - 27 C
     - 20 percent high, 20 percent low
   * - sf_hot_low, sf_cold_low
     - sf
     - 1.62 V
     - 125 C, -40 C
     - 0.4 uA
   * - fs_hot_low, fs_cold_low
     - fs
     - 1.62 V
     - 125 C, -40 C
     - 0.4 uA

AZ1 also misses the integrator ripple row at ff and 125 C with vcm 0.3 V at
1.8 and 1.98 V, and at tt, 1.62 V and -40 C with vcm 1.0 V, where the tail
leaves saturation; at fs and 125 C the misses of fs_hot_low hold at 1.8 and
1.98 V too. None of these combinations is in the crossing list, so
``arnsize size`` does not run them and this project has no figure of its own
for them; signoff/pending lists each as failing.

AZ1 has no resistor or capacitor of the kit, so the passives setting of a
crossing does not change it.

Runs at each crossing
---------------------

``arnsize size`` runs the whole gate deck (operating point, noise and ac) at
every crossing and at vcm 0.3 and 1.0 V, beside the three corners, and prints
each crossing's headroom table and misses without stopping (user guide, page
Sizing AZ1, section The gate before layout). The figures below come from the
run of ``arnsize size targets/az1.yaml`` on 2026-12-23 for the committed sizes,
with the junction areas in the cell netlist.

.. list-table::
   :header-rows: 1

   * - Crossing, vcm
     - Supply (uA)
     - DC gain (dB)
     - UGB (MHz)
     - Noise (nV/rtHz)
     - Misses
   * - ss_cold_low, 0.3 V
     - 9.54
     - 95.53
     - 4.26
     - 27.51
     - a bias sink (MCS1) 4 mV into triode
   * - ss_cold_low, 1.0 V
     - 9.49
     - 61.85
     - 0.858
     - 149.0
     - above the input range (tail 66 mV into triode), every gain, noise and
       UGB row
   * - ff_hot_low, 0.3 V
     - 9.57
     - 77.48
     - 2.79
     - 44.79
     - ripple 267.4 nV against 100 nV, gain under the gate's 88 dB
   * - ff_hot_low, 1.0 V
     - 9.57
     - 94.52
     - 3.11
     - 45.00
     - noise over the gate's 45 nV/rtHz (printed as 45 to four digits)
   * - ss_ref_high, 0.3 and 1.0 V
     - 11.48
     - 96.24
     - 4.41
     - 32.17
     - none
   * - ss_ref_low, 0.3 and 1.0 V
     - 7.65
     - 95.23
     - 3.05
     - 38.44
     - none
   * - ff_ref_high, 0.3 and 1.0 V
     - 11.47
     - 94.18
     - 4.21
     - 33.59
     - none
   * - ff_ref_low, 0.3 and 1.0 V
     - 7.65
     - 93.38
     - 2.92
     - 39.86
     - none
   * - sf_hot_low, 0.3 and 1.0 V
     - 9.57
     - 93.16
     - 3.18
     - 43.39
     - none
   * - sf_cold_low, 0.3 V
     - 9.53
     - 94.23
     - 4.22
     - 27.08
     - a bias sink (MCS1) 16 mV into triode
   * - sf_cold_low, 1.0 V
     - 9.44
     - 48.55
     - 0.311
     - 397.8
     - above the input range (tail 70 mV into triode), every gain, noise and
       UGB row and the output resistance
   * - fs_hot_low, 0.3 V
     - 9.57
     - 60.15
     - 1.60
     - 58.71
     - input pair 9 mV into triode, every gain, noise and UGB row and the
       output resistance (49.78 MOhm)
   * - fs_hot_low, 1.0 V
     - 9.57
     - 95.46
     - 3.12
     - 45.71
     - noise over the gate's 45 nV/rtHz
   * - fs_cold_low, 0.3 and 1.0 V
     - 9.55
     - 95.00
     - 4.01
     - 30.84
     - none

Where a row gives both levels, each figure is the worse of the two. The
supply stays under 12 uA with the reference 20 percent high (11.48 uA at ss
and 11.47 uA at ff, 27 C, 1.8 V), so the supply row holds at those crossings.

The hot crossings at the low supply
-----------------------------------

At fs, 1.62 V and 125 C the input pair's source-gate voltage is 0.199 V and
its saturation voltage 0.117 V (tests/test_gate_built.py in ``make test``,
2026-12-23), so at vcm 0.3 V its common source sits only 0.50 V above ground,
and the folding node must sit below about 0.33 V for the pair to keep 50 mV of
headroom. The
folding node is held up by the sink's saturation voltage and the degeneration
drop that buys the noise. In the committed sizing the input device is 9 mV
into triode there and the gain falls to 60 dB. At ff, 1.62 V and 125 C the pair
keeps 70 mV, but its output resistance at that small drain-source voltage
leaves 77.5 dB, under the ripple row's 86 dB.

Attempt 2 of the gate attempts (user guide, page Sizing AZ1, section Gate
attempts) ran a denser NMOS cascode to pull the folding nodes down. It gave the
pair 22 mV at fs and 68 dB, and took the sinks below 50 mV at ff_cold, where
the gate stops. These crossings therefore stay listed until a sizing meets
them and the gate together. The levers left are the pair's current density
(its source-gate voltage rises by 55 to 60 mV when the density doubles), the
pair's length and the degeneration drop, which the search over the
designer's choices explores.

The top of the input range at the cold low supply
-------------------------------------------------

``python3 tests/runs/crossing_sweep.py`` steps vcm from 0.3 V in 0.05 V steps at
ss_cold_low and sf_cold_low until the simulated gain falls below 75 dB, with
the gate's deck (2026-12-23, committed sizes, about 80 s).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Highest step at 75 dB or more
     - Gain crosses 75 dB
     - Tail below 50 mV of headroom from
   * - ss_cold_low
     - 0.90 V (87.2 dB)
     - 0.949 V
     - 0.80 V
   * - sf_cold_low
     - 0.85 V (84.1 dB)
     - 0.886 V
     - 0.75 V

The gain holds while the tail enters triode, because the pair's common source
still follows the input. Judged by the 50 mV headroom of the gate, the range
ends between 0.75 and 0.80 V at ss_cold_low and between 0.70 and 0.75 V at
sf_cold_low, which agrees with the 0.77 and 0.72 V that Architecture,
section Common-mode range, estimates. In either reading vcm 1.0 V cannot work
at these crossings with this input pair, so the range top stands in
signoff/pending.
