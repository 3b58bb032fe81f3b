# blubuffersizer

blubuffersizer sizes flipped-voltage-follower buffers on SKY130 from ngspice runs of the kit's own models, writes their netlists and draws their layouts with gdstk. Its first block is the class-AB bulk-driven flipped voltage follower (BDFVF) of "Bulk-Driven Flipped Voltage Follower" (Haga and Kale, ISCAS 2009), section III, which is to feed the retention rail of an 8x8 array of 8T bitcells.

## Use

On a fresh machine, from a clone of this repository:

| command | what it does |
|---|---|
| `make` | builds the virtual environment and the device and junction tables, sizes the whole block into `designs/bdfvf.toml` (the other attempts of the bias study into `designs/attempts/`, the three neighbours into `designs/neighbours/`, and the 8T bitcell with its sleep switch into `designs/sram8t.toml`), writes `cells/*.spice`, the comparison's benches and `build/gds/*.gds` from those sizings, checks the guard ring of the block, and runs the core sizing gate and the agreement check on `designs/core.toml` |
| `make test` | runs the tests of the project's own code |

`make signoff` builds everything and runs `signoff run signoff/bdfvf.toml` and `signoff run signoff/retention.toml` (the bitcell and the sleep switch). `bash .ci/run` does what CI does. `make crossings` runs every bench of the block outside CI at the crossings of `study/crossings.toml` into `build/crossings/`. `make margins` runs the hold, write and half-select margins and the data-retention voltage of the bitcell outside CI into `build/margins/` and redraws `doc/sram8t_butterfly.png`.

The tool itself is `python -m blubuffersizer COMMAND` with these commands:

| command | job |
|---|---|
| `size [--scheme a\|b\|c\|d] [--ib UA] [--targets FILE] [--out FILE]` | sizes the whole block for one bias scheme of the study (default b, the block), around the core of the sizing given by `--design` (default `designs/core.toml`), and writes it to `designs/attempts/SCHEME.toml` unless `--out` names a file; scheme d reads its named targets from `--targets` (default `designs/targets/d.toml`), runs ngspice on its reference and push finger, and prints the predicted quiescent current and push margin |
| `size --scheme sram8t [--targets FILE] [--out FILE]` | sizes the 8T bitcell (pull-down, pass gate and read port at the narrow widths of the bitcell tables) and the header and pass gate of the sleep switch from the tables and `designs/targets/sram8t.toml`, and writes `designs/sram8t.toml` |
| `size --scheme class_a\|sf\|dtmos [--out FILE]` | sizes a neighbour (the class-A BDFVF, the plain or the DTMOS pfet follower) from the tables and `designs/targets/neighbours.toml` to the block's supply current, checks it on one ngspice operating point within 5 %, and writes `designs/neighbours/SCHEME.toml` |
| `netlist [--folder DIR]` | writes the schematic of every cell to `cells/`, the top cell `bdfvf` included when the sizing names a bias scheme; with `--design designs/sram8t.toml`, the bitcell `sram8t_cell` and the `sleep_switch` |
| `layout [CELL ...] [--folder DIR]` | draws the cells of the sizing into `build/gds/`, the top cell `bdfvf` among them, or with `--design designs/sram8t.toml` the bitcell and the sleep switch (`layout --help` lists the cells) |
| `ringcheck GDS NETLIST` | checks that one closed p-tap ring on `vss` holds every NMOS device and n-well of the top cell, with the netlist's counts; ends in `RING PASS` or `RING FAIL: reason` |
| `plots [--out DIR]` | charts the transfer and the load step of the schematic beside the R/C-extracted block (run `signoff extract signoff/bdfvf.toml bdfvf` first) into `doc/` |
| `gate` | sweeps the core alone at ss, -40 C, Vin = 1.1 V and at ff, 125 C, Vin = 1.5 V and judges the sizing gates; ends in `GATE PASS` or `GATE FAIL` (exit 1) |
| `tables [--corner C] [--temp T] [--folder DIR]` | builds the device tables of pfet_01v8 and nfet_01v8 (10 um fingers over 15 lengths, and the bitcell's narrow fingers at 0.15 um), the n-well junction tables and the substrate tables into `build/tables/` (a few minutes on 8 cores); the tables built replace their old copies once every run has succeeded, other files stay, and a failed run leaves its log in `DIR-runs/` |
| `fit` | fits eq. 1 of the paper to the tables, charts gmb/ID against VBS and predicts the junction of the drawn n-well |
| `check` | compares ID, gm and gmb from the tables with ngspice operating points of the core and of MP1 with its bulk moved; ends in `AGREEMENT PASS` or `AGREEMENT FAIL` |
| `thd WAVE --frequency HZ` | prints `thd_pct`, the distortion of the last five periods of an ngspice `wrdata` file from the second to the tenth harmonic (the post of the `thd` bench) |
| `slew WAVE` | prints the 10 % to 90 % slopes of the output's rising and falling steps in an ngspice `wrdata` file and the slower as `slew_v_us` (the post of the `slew` bench) |
| `benches [--folder DIR]` | writes the `dc`, `psrr` and `ac` decks that compare the block with its neighbours at 1.8 V into `benches/neighbours/` |
| `margins [--folder DIR] [--csv FILE] [--plot FILE]` | runs the hold, write and half-select margins and the data-retention voltage of `cells/sram8t_cell.spice` at every corner (`margins --help` for the options) |
| `datasheet --run TEXT` | writes `doc/bdfvf_rows.rst`, every row of the specification of `signoff/bdfvf.toml` with its figure at tt, 27 C, 1.8 V and its worst, from the `values.csv` of the last `signoff run` |

`--design FILE` and `--kit NAME` may stand before or after the command. The commands that read a sizing take `--design`: `size`, `gate` and `check` read the core and default to `designs/core.toml` (the block's 40 um pair fingers lie outside the band where the tables scale), while `netlist`, `layout` and `fit` default to `designs/bdfvf.toml`. The simulating commands take `--kit` for the kit under `$PDK_ROOT` (only sky130A is known). A command refuses an option it does not read, checks its output paths before any work, and on an error writes nothing and exits non-zero with a one-line message. `python -m blubuffersizer COMMAND --help` shows each command's options and defaults.

## Requirements

The project needs Python 3.11 or newer with numpy, scipy, spicelib, gdstk, matplotlib, klayout, pytest and pytest-xdist (the tests run in one process per core), which `make` installs from PyPI into `build/venv`. It runs ngspice 45, Magic, Netgen and KLayout as installed on the machine, with the sky130A kit under `$PDK_ROOT`.

Sign-off is the machine's `signoff` command, which the project needs and does not contain. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, a row each with its reason.

## Layout of the repository

| path | contents |
|---|---|
| `blubuffersizer/` | the tool: `spice` (ngspice runs), `archive` (table runs and archives), `tables`, `wells` and `level1` (device and junction tables, eq. 1 fit), `agreement`, `gate` (core sizing gate), `bdfvf` and `scheme_d` (sizing of the whole block), `neighbours` (sizing of the three neighbours and their benches), `sram` (sizing and schematics of the bitcell and the sleep switch), `margins` (the bitcell's margins), `netlist`, `design`, `layout/` (gdstk primitives, cells and the block), `ringcheck` (guard ring of the block), `plots`, `waveforms` (THD and slew of the stretch benches), `datasheet` |
| `designs/` | sizings, one TOML file each: `core.toml` (the core, input of the sizing), `bdfvf.toml` (the block, written by `size`), `attempts/` (the other attempts of the bias study), `neighbours/` (the three neighbours), `sram8t.toml` (the bitcell and the sleep switch), `targets/` (the named targets of the attempts of scheme d, of the neighbours and of the bitcell) |
| `benches/` | ngspice testbenches of the specification rows (`dc`, `psrr`, `load`, `ac`, `startup`, and the stretch rows' `thd`, `cin`, `noise`, `slew`), and in `neighbours/` the generated decks of the comparison |
| `study/` | configurations and decks of runs outside CI (`crossings.toml`, and in `sram8t/` the margin benches of the bitcell) |
| `cells/` | schematics written by `netlist` from `designs/bdfvf.toml`, the neighbours' sizings and `designs/sram8t.toml` |
| `signoff/` | sign-off configuration, the locked specification and the pending list |
| `doc/` | the design document with its plots, the tables and their fit, the comparison with the neighbours, and the review table |
| `tests/` | tests, own inputs in `tests/cases/`, planted faults in `tests/faults/` |
