# arnsize

arnsize is a gm/ID sizing tool for the SKY130 process. You give it a target file, and it sizes the circuit from its own gm/ID tables and writes the views that sign-off needs: sizes, xschem schematics, symbols and testbenches, layout scripts for Magic and, in later releases, a Verilog-A model. It is proved on AZ1, the PMOS-input folded-cascode OTA of an auto-zero stabilized voltage buffer ("An Auto-Zero Stabilized Voltage Buffer with a Quiet Chopping Scheme and Constant Input Current", ISSCC 2019, paper 18.3).

Today the tool builds its gm/ID tables from ngspice sweeps of the kit's devices at every corner of the specification, sizes the whole of AZ1 from targets/az1.yaml, writes its schematic, symbol and four sign-off testbenches, and draws every device cell of AZ1 from design/az1/az1.sizes.yaml: the input pair, the tail, the folding sinks with their degeneration, the cascodes, the mirror load and the bias legs. Each cell is clean in the kit's full DRC deck and in LVS on its own in sign-off. AZ1's top cell, which places and routes them, is not drawn yet.

## Commands

| Command | What it does |
| --- | --- |
| `make az1` | runs the main job on the committed target: builds the gm/ID tables of targets/az1.yaml under build/tables/, sizes AZ1 into design/az1/az1.sizes.yaml, writes the views into design/az1/, then builds the netlists of the cell and its benches and every device cell's GDS, LVS netlist and LEF under build/az1/, one Magic process a cell over the cores, and copies the LEFs into design/az1/ |
| `make test` | rebuilds the tables, the sizes and every view under build/, builds every cell (`make cells`) and runs the layout rule check on it (`make layout-check`), prints the noise model's table (`make noise-model`), runs the tests and the prediction check (`make check`), then runs `signoff run signoff/az1.toml`, and prints each stage's time and the open items |

`.ci/run` installs the packages that these commands use and calls `make test`.

## Tools

The build needs the SKY130 kit under `$PDK_ROOT` (sky130A), NumPy, SciPy and Matplotlib, Magic 8.3, xschem 3.4, Netgen, ngspice 45 and KLayout's Python module, and the sign-off command `signoff`. The project does not carry its own sign-off: `signoff` judges DRC, LVS, extraction, the LEF abstract, the specification rows, the rebuilt views and the planted faults. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending, which lists every row, cell and fault not met or not built yet.

## gm/ID tables

`arnsize tables targets/az1.yaml` sweeps nfet_01v8, pfet_01v8 and pfet_01v8_lvt at each corner of the limits file that the target names (tt, ss_hot and ff_cold), at the finger width that each device role of the target uses, and writes build/tables/CORNER/DEVICE_wWIDTH.npz. Each table holds ID, gm, gds, gmb, the whole capacitance matrix of gate, drain and source with the junctions and gate overlaps, VTH, VDSAT and the white and 1/f drain-noise densities from `.noise`, at lengths from 0.35 to 12 um, with its usable current-density range and the threshold spread of a finger in its header. `--crossing sf:-40` adds a further process and temperature. `arnsize lookup` gives one operating point from a table at a given length, drain and bulk voltage, and gm/ID, current density or gate voltage. The user guide's page gm/ID tables describes the sweep, the contents, the usable range and the lookup.

## AZ1

`arnsize size targets/az1.yaml` sizes the PMOS-input folded cascode with its low-voltage cascode mirror load and its bias branches, all run from one reference current, and prints every specification row at each corner and input level with its predicted value and margin, the headroom of each device role, the poles and zeros below ten times the UGB and the miss list, then the time to open the tables and the median CPU time of one candidate predicted at the three corners and both input levels, over at least 50 candidates (20 ms is the budget; the page Sizing AZ1 gives the figures). The bias is one Newton solve of the whole network over the tables' splines. The small-signal figures come from one linear circuit of the whole OTA, each finger group with gm, gds, gmb, its whole capacitance matrix and its gate overlaps from the tables at its own bias, solved over frequency. It then simulates the sized schematic in ngspice at the three corners and at every crossing of the target, at vcm 0.3 and 1.0 V, prints the headroom of every device role and the gate figures, and writes the sizes only when the gate before layout is passed at the three corners: every saturated device the gate's headroom above its saturation voltage, every degeneration device in triode, the gate's DC gain, UGB, white noise and offset sigma, and every binding row met. Otherwise it stops with exit code 1. The gate's figures and headroom come from the `gate` block of the target file, never from the tool, and each must be strictly tighter than the binding rows it stands for, or the tool stops with exit code 2. targets/az1.yaml asks 50 mV of headroom, at least 88 dB and 2.4 MHz, and at most 45 nV/rtHz and 1.0 mV of offset sigma, and the report prints the gate that it read. A crossing's misses are printed and listed and never stop the tool, but a crossing run that cannot be judged (ngspice fails, a figure is missing or unreadable, or the servo's residuals are out of range) stops it with exit code 1 and names the run's folder, as a void run at a corner does. The user guide's page Sizing AZ1 describes the circuit, the target file, the prediction and the gate, with the schematic's figures from `signoff sim signoff/az1.toml BENCH --schematic`, and the page Crossings gives the runs at the crossings.

`arnsize check design/az1/az1.sizes.yaml` holds the prediction to ngspice with one deck for each corner and input level: gm of every device, output resistance, UGB and white noise within 15 percent, the phase margin within 5 degrees of the ac analysis, the folding node within 15 mV, the offset sum within 15 percent of a second simulation from 1 mV gate sources, and the predicted miss list equal to the simulated one. `--signoff-sim` adds the logs of `signoff sim`, whose missed rows must match too. It ends with `arnsize check: PASS` or `FAIL`.

Every deck that simulates a sizing, the four sign-off testbenches, the gate's decks and the check's decks, takes its reference current from `reference_ua` of the sizes file (times a crossing's `reference` factor), its load from `load_pf` of the target and the servo's output level from `output_v` of the target; the target is the one the sizes file names, or `--target`. A missing or non-positive value stops the tool with exit code 2. The user guide's page Sizing AZ1, section Bench conditions, gives the values for targets/az1.yaml.

| Port | Direction | Function |
| --- | --- | --- |
| vdd | supply | 1.8 V nominal |
| vss | supply | ground, also the substrate |
| inp | input | non-inverting input |
| inn | input | inverting input |
| out | output | single-ended output |
| ibias | input | reference current of the sizes file (0.4 uA for targets/az1.yaml), sunk from a source at vdd |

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
| Schematic simulation | every binding row and the gate before layout met at three corners; misses at the crossings that signoff/pending lists |
| Prediction check | gm, output resistance, UGB and white noise within 15 percent of ngspice, phase margin within 5 degrees, folding node within 15 mV, offset sum within 15 percent, miss lists equal |
| Device cells | six cells drawn from the sizes, each passing drc, lvs, pex and lef in sign-off on its own |
| Top cell, extraction of the whole OTA | not started; no row is judged after extraction |

## Noise model of the buffer

`arnsize noise-model --mode az|chop|chop-phi3 --duty D --en NV [--en-buf NV] [--loop-speed K] --seed S` steps the two auto-zero loops of the stabilized buffer once a period, with AZ1's white noise density `--en` and BUF's `--en-buf`, and prints the low-frequency density at the buffer's output (`density_nv`) and its ratio to `--en`. `--table` prints plain auto-zeroing, the chopped loop and the chopped loop with phase 3 beside the paper's measured 31, 25 and 20 nV/rtHz and writes build/noise_model/duty.png. `--check` holds the model to the ratios of its hand calculation (sqrt(5) and sqrt(3) within 5 percent at loop speeds 0.1, 0.3 and 1, chopping without phase 3 at 1.892 at a loop speed of 0.7) and to the duty-cycle trend. In its run with seed 1 and 2000000 periods (`arnsize noise-model --check`) the model meets every ratio and misses the trend, with 1.29 en at 75 percent duty against at least 1.343 en, which signoff/pending lists. The user guide's page Noise model of the stabilized buffer gives the table and the bounds.

## Device cells

AZ1 is drawn from one cell for each device group, so that each is clean in DRC and LVS before the top is assembled. `arnsize views design/az1/az1.sizes.yaml --out DIR` writes each cell's Magic 8.3 layout script (CELL.tcl) and xschem schematic (CELL.sch), each with a first line that names its generator. Every finger is its own nf = 1 device of the kit's generator, as in the schematic. Each cell draws its own taps, a p-tap ring with a strip below each further row of nfets tied to vss and an n-tap ring in each n-well tied to the well's net, and every dummy has its gate, source and drain on that rail. Sign-off holds the committed scripts, schematics and LEFs to the ones that `make test` rebuilds, so you change a cell only by changing the sizes and running `make az1`. The cells follow the sizes without a change of code.

| Cell | Devices | Arrangement | Ports | Size, um |
| --- | --- | --- | --- | --- |
| az1_input_pair | 2 x 16 fingers of pfet_01v8_lvt, 10/6 um | common centroid, ABBA in each of 2 rows, rows mirrored, a dummy at each end of every row, one n-well tied to tail inside a closed n-tap guard ring | inp, inn, dp, dn, tail, vss | 136.22 by 34.7 |
| az1_tail | 17 fingers of pfet_01v8, 4/2 um | one row with a dummy at each end | tail, pbias, vdd | 59.68 by 10.72 |
| az1_sinks | 2 x 10 sink fingers of nfet_01v8, 4/6 um, each with its degeneration finger of 1/12 um | the two sides interdigitated in 4 rows with a common centroid, each degeneration finger beside its sink, a dummy at each end of every row | fp, ibias, fn, vss | 125.54 by 46.645 |
| az1_cascodes | 2 x 2 NMOS fingers of nfet_01v8 and 2 x 3 PMOS fingers of pfet_01v8, 4/4 um | a row each, interdigitated, a dummy at each end | d1, ncas, fp, out, fn, pcas, xa, xb, vdd, vss | 46.62 by 26.245 |
| az1_mirror | 2 x 3 fingers of pfet_01v8, 4/2 um | one row, interdigitated, a dummy at each end | xa, d1, xb, vdd | 27.34 by 11.42 |
| az1_bias | the reference leg and the pbias, pcas and ncas legs, 12 devices | one row a leg, the pfets in one n-well at the left | ibias, pbias, pcas, ncas, vdd, vss | 49.28 by 50.525 |

The sizes are those of the committed LEFs. The six cells cover 15248 um2 together, before the top's routing, against the stretch row of 20000 um2 for the whole block. The user guide's page Layout of the device cells shows each cell with its device count and the rule that placed its dummies.

`arnsize layout-check GDS --cell CELL` reads a GDS with klayout.db. It fails when the pair's guard ring, n-tap inside the pair's n-well, is missing, is not closed around every gate of the pair or holds the gate of another device, and when a row of the pair, the tail, the sinks, the cascodes or the mirror lacks its dummy at either end. A dummy there is a finger whose gate, source and drain sit on one net with a tap of its own body. A cell without rules (az1_bias) stops the check with exit code 2. `make layout-check` runs it on each of those cells. `arnsize picture GDS --cell CELL --out PNG` draws a cell with the kit's layer colours, and `make pictures` renews the user guide's pictures from the GDS files that `make az1` built.
