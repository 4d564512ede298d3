# arnsize

arnsize is a gm/ID sizing tool for the SKY130 process. You give it a target file, and it sizes the circuit from its own gm/ID tables and writes the views that sign-off needs: sizes, xschem schematics, symbols and testbenches, layout scripts for Magic and, in later releases, a Verilog-A model. It is proved on AZ1, the PMOS-input folded-cascode OTA of an auto-zero stabilized voltage buffer ("An Auto-Zero Stabilized Voltage Buffer with a Quiet Chopping Scheme and Constant Input Current", ISSCC 2019, paper 18.3).

Today the tool builds its gm/ID tables from ngspice sweeps of the kit's devices at every corner of the specification, sizes the whole of AZ1 from targets/az1.yaml, writes its schematic, symbol and four sign-off testbenches, and draws the input pair of AZ1 from design/az1/az1.sizes.yaml. The pair is a common-centroid array of pfet_01v8_lvt fingers (ABBA in each row, rows mirrored) with a dummy at each end of every row, in one n-well tied to the common source, inside a closed n-tap guard ring and a p-tap ring tied to vss.

## Commands

| Command | What it does |
| --- | --- |
| `make az1` | runs the main job on the committed target: builds the gm/ID tables of targets/az1.yaml under build/tables/, sizes AZ1 into design/az1/az1.sizes.yaml, writes the views into design/az1/, then builds the netlists of the cell and its benches and the pair's GDS, LVS netlist and LEF under build/az1/ |
| `make test` | rebuilds the tables, the sizes and every view under build/, prints the noise model's table (`make noise-model`), runs the tests and the prediction check (`make check`), then runs `signoff run signoff/az1.toml`, and prints each stage's time and the open items |

`.ci/run` installs the packages that these commands use and calls `make test`.

## Tools

The build needs the SKY130 kit under `$PDK_ROOT` (sky130A), NumPy, SciPy and Matplotlib, Magic 8.3, xschem 3.4, Netgen, ngspice 45 and KLayout's Python module, and the sign-off command `signoff`. The project does not carry its own sign-off: `signoff` judges DRC, LVS, extraction, the LEF abstract, the specification rows, the rebuilt views and the planted faults. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending, which lists every row, cell and fault not met or not built yet.

## gm/ID tables

`arnsize tables targets/az1.yaml` sweeps nfet_01v8, pfet_01v8 and pfet_01v8_lvt at each corner of the limits file that the target names (tt, ss_hot and ff_cold), at the finger width that each device role of the target uses, and writes build/tables/CORNER/DEVICE_wWIDTH.npz. Each table holds ID, gm, gds, gmb, the whole capacitance matrix of gate, drain and source with the junctions and gate overlaps, VTH, VDSAT and the white and 1/f drain-noise densities from `.noise`, at lengths from 0.35 to 12 um, with its usable current-density range and the threshold spread of a finger in its header. `--crossing sf:-40` adds a further process and temperature. `arnsize lookup` gives one operating point from a table at a given length, drain and bulk voltage, and gm/ID, current density or gate voltage. The user guide's page gm/ID tables describes the sweep, the contents, the usable range and the lookup.

## AZ1

`arnsize size targets/az1.yaml` sizes the PMOS-input folded cascode with its low-voltage cascode mirror load and its bias branches, all run from one reference current, and prints every specification row at each corner and input level with its predicted value and margin, the headroom of each device role, the poles and zeros below ten times the UGB and the miss list, then the CPU time of the six predictions at the corners. The small-signal figures come from one linear circuit of the whole OTA, each finger group with gm, gds, gmb, its whole capacitance matrix and its gate overlaps from the tables at its own bias, solved over frequency. It then simulates the sized schematic in ngspice at the three corners and at every crossing of the target, at vcm 0.3 and 1.0 V, prints the headroom of every device role and the gate figures, and writes the sizes only when the gate before layout is passed at the three corners: every saturated device 50 mV above its saturation voltage, every degeneration device in triode, at least 88 dB and 2.4 MHz, at most 45 nV/rtHz and 1.0 mV of offset sigma, and every binding row met. Otherwise it stops with exit code 1. The crossings are printed and listed, never stopping it. The user guide's page Sizing AZ1 describes the circuit, the target file, the prediction and the gate, with the schematic's figures from `signoff sim signoff/az1.toml BENCH --schematic`, and the page Crossings gives the runs at the crossings.

`arnsize check design/az1/az1.sizes.yaml` holds the prediction to ngspice with one deck for each corner and input level: gm of every device, output resistance, UGB and white noise within 15 percent, the phase margin within 5 degrees of the ac analysis, the folding node within 15 mV, the offset sum within 15 percent of a second simulation from 1 mV gate sources, and the predicted miss list equal to the simulated one. `--signoff-sim` adds the logs of `signoff sim`, whose missed rows must match too. It ends with `arnsize check: PASS` or `FAIL`.

| Port | Direction | Function |
| --- | --- | --- |
| vdd | supply | 1.8 V nominal |
| vss | supply | ground, also the substrate |
| inp | input | non-inverting input |
| inn | input | inverting input |
| out | output | single-ended output |
| ibias | input | reference current of 0.4 uA, sunk from a source at vdd |

| Row | Limit | Schematic, worst of tt, ss_hot and ff_cold at vcm 0.3 and 1.0 V |
| --- | --- | --- |
| Supply current | at most 12 uA | 9.57 uA |
| DC gain | at least 75 dB | 91.59 dB |
| Output resistance | at least 150 MOhm | 854.4 MOhm |
| Integrator ripple | at most 100 nV | 52.66 nV |
| White noise at 100 kHz | at most 50 nV/rtHz | 43.49 nV/rtHz |
| UGB into 2 pF | at least 2 MHz | 3.19 MHz |
| Offset, mean and 3 sigma of 40 samples at tt | within 4 mV | 1.72 mV |
| Phase margin (stretch) | at least 60 deg | 23.2 deg, missed |

These are schematic figures from the runs named on that page, on a cell netlist that carries every finger's drain and source areas. No row is judged after extraction yet, because the OTA has no layout.

Two runs are kept outside CI, each a script that exits non-zero on a run it cannot read: `python3 tests/runs/offset_means.py` runs the offset bench's 40 fixed-seed mismatch samples at tt at vcm 0.3 and 1.0 V and holds their means within 1 mV of each other, and `python3 tests/runs/crossing_sweep.py` steps vcm at ss and sf, 1.62 V, -40 C until the gain falls below 75 dB. The user guide's pages Design review and Crossings give their results.

| View | State |
| --- | --- |
| Sizes, schematic, symbol, testbenches | generated, held to a fresh build by sign-off |
| Schematic simulation | every binding row and the gate before layout met at three corners; misses at four crossings listed in signoff/pending |
| Prediction check | gm, output resistance, UGB and white noise within 15 percent of ngspice, phase margin within 5 degrees, folding node within 15 mV, offset sum within 15 percent, miss lists equal |
| Layout, DRC, LVS, extraction | not started for the whole OTA; the input pair alone is drawn |

## Noise model of the buffer

`arnsize noise-model --mode az|chop|chop-phi3 --duty D --en NV [--en-buf NV] [--loop-speed K] --seed S` steps the two auto-zero loops of the stabilized buffer once a period, with AZ1's white noise density `--en` and BUF's `--en-buf`, and prints the low-frequency density at the buffer's output (`density_nv`) and its ratio to `--en`. `--table` prints plain auto-zeroing, the chopped loop and the chopped loop with phase 3 beside the paper's measured 31, 25 and 20 nV/rtHz and writes build/noise_model/duty.png. `--check` holds the model to the ratios of its hand calculation (sqrt(5) and sqrt(3) within 5 percent at loop speeds 0.1, 0.3 and 1, chopping without phase 3 at 1.892 at a loop speed of 0.7) and to the duty-cycle trend. In its run with seed 1 and 2000000 periods (`arnsize noise-model --check`) the model meets every ratio and misses the trend, with 1.29 en at 75 percent duty against at least 1.343 en, which signoff/pending lists. The user guide's page Noise model of the stabilized buffer gives the table and the bounds.

## The input pair

| Port | Direction | Function |
| --- | --- | --- |
| inp | input | gate of device A |
| inn | input | gate of device B |
| dp | output | drain of device A |
| dn | output | drain of device B |
| tail | inout | common source, n-well and guard ring |
| vss | inout | p-tap ring, substrate |

The sizes file records the number of fingers and the finger width of each device. `arnsize views design/az1/az1.sizes.yaml --out DIR` writes the layout script (az1_input_pair.tcl) and the schematic (az1_input_pair.sch), each with a first line that names its generator. Sign-off holds the committed views to the ones that `make test` rebuilds, so you change a view only by changing the sizes and running `make az1`.

`arnsize layout-check GDS` reads a GDS with klayout.db and fails when the n-tap guard ring around the pair is missing or not closed, or when a row lacks its dummy at either end.

## Layout

| Item | Value |
| --- | --- |
| Devices | 2 of pfet_01v8_lvt, 16 fingers of 10/6 um each (960 um2) |
| Rows | 2 of 18 fingers, the 2 end fingers of each row dummies |
| Cell size | 136.22 by 34.7 um (from the LEF that `make az1` wrote) |
