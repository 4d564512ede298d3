# arnsize

arnsize is a gm/ID sizing tool for the SKY130 process. You give it a sizes or target file, and it writes the views that sign-off needs: layout scripts for Magic, xschem schematics and, in later releases, testbenches and a Verilog-A model. It is proved on AZ1, the PMOS-input folded-cascode OTA of an auto-zero stabilized voltage buffer ("An Auto-Zero Stabilized Voltage Buffer with a Quiet Chopping Scheme and Constant Input Current", ISSCC 2019, paper 18.3).

Today the tool draws the input pair of AZ1 from design/az1/az1.sizes.yaml. The pair is a common-centroid array of pfet_01v8_lvt fingers (ABBA in each row, rows mirrored) with a dummy at each end of every row, in one n-well tied to the common source, inside a closed n-tap guard ring and a p-tap ring tied to vss.

## Commands

| Command | What it does |
| --- | --- |
| `make az1` | runs the main job on the committed sizes: writes the views into design/az1/, then builds the pair's GDS, LVS netlist and LEF under build/az1/ |
| `make test` | rebuilds every view under build/, runs the tests, then runs `signoff run signoff/az1.toml`, and prints each stage's time and the open items |

`.ci/run` installs the packages that these commands use and calls `make test`.

## Tools

The build needs the SKY130 kit under `$PDK_ROOT` (sky130A), Magic 8.3, xschem 3.4, Netgen, ngspice 45 and KLayout's Python module, and the sign-off command `signoff`. The project does not carry its own sign-off: `signoff` judges DRC, LVS, extraction, the LEF abstract, the specification rows, the rebuilt views and the planted faults. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending, which lists every row, cell and fault not met or not built yet.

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
| Devices | 2 of pfet_01v8_lvt, 10 fingers of 10/4 um each (400 um2) |
| Rows | 2 of 12 fingers, the 2 end fingers of each row dummies |
| Cell size | 70.58 by 34.7 um (from the LEF that `make az1` wrote) |
