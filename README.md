# aralia-layout

aralia-layout is a Python 3.11 library that draws SKY130 analog and memory cells from a small set of primitives. Each primitive writes Magic Tcl for its layout and renders a Jinja2 SPICE template with the same devices and sizes. The first block is the self power-off time-to-first-spike pixel `tfs_pixel`, signed off beside its self-reset reference `tfs_pixel_gen1`. The second is the timestamp SRAM `ts_sram8x8`, an 8 x 8 array of the 6T bitcell `sram_bitcell`.

## Required tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification's benches |
| Magic 8.3 | draws the layouts from the written Tcl and writes GDS |
| netgen, ngspice 45, KLayout | called by `signoff` |
| Python 3.11 at `PYTHON_EXE` | with KLayout's Python module; `make venv` adds Jinja2, numpy, pandas, matplotlib and pytest |
| the sky130A kit under `PDK_ROOT` | models, Magic technology and DRC decks |
| xschem 3.4.4 or later | netlists the test schematic of the pixel's symbol in `tests/test_symbol.py` |
| Icarus Verilog 12 or later | runs the pixel's Verilog model against its testbench in `tests/test_verilog_model.py` |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every miss is listed in `signoff/pending`, and nothing is released while that list holds a row.

## Set-up

```
make signoff      # build every layout and netlist, then signoff run signoff/tfs_pixel.toml and signoff/ts_sram.toml
make test         # the test suite
make check-guard  # closed p+ guard ring on VSS round every photodiode of the built GDS
make matching     # spike spread of the last signoff run against its Pelgrom estimate
make dark-current # spike spread at SS -40 C and FF 85 C against the prediction of the study "Dark current at N"
make mc           # mismatch histograms of the spike and standby benches, and the Pelgrom cross-check
make sram-mc      # bitcell margins over 40 mismatch samples at tt
make views        # renew the committed LEF abstract and xschem symbol in views/ from the built layout and block
make figures      # renew the datasheets' figures in doc/figures/ (see Datasheets)
```

`make all` writes `build/tcl/CELL.tcl`, `build/mag/CELL.mag`, `build/gds/CELL.gds` (Magic in batch, with its full DRC) and `build/spice/CELL.spice`, the schematic that LVS compares against. It also writes `build/spice/ts_sram_pattern.cir`, the periphery and sources of the pattern bench, and the pixel's LEF abstract `build/lef/tfs_pixel.lef` and xschem symbol `build/sym/tfs_pixel.sym`. signoff's rebuilt check fails when the committed copies in `views/` differ from these, so a change of the layout or the ports is committed with `make views`. `.ci/run` does all of this from a fresh clone and prints the open items.

`make mc` runs the spike and standby benches at tt with `MC_SAMPLES` mismatch samples (300 unless set) on `MC_JOBS` cores, and the sweep bench once for the inverter's threshold sensitivities. CI does not run it. `MC_SEED=S` draws another set of samples with `signoff sim --seed S`, which numbers them from S x 10000 + 1, and the report reads them under those numbers. `make sram-mc` takes the same setting. With 300 samples it took 15.4 minutes with MC_JOBS=6 on this machine, which would be about 46 minutes on two cores. The report prints the count, mean, sigma/mean with its 95 % interval, least and greatest value of each figure, and writes a histogram of each into `build/mc/` as SVG with matplotlib.

| Figure | Bench |
|---|---|
| `t_spike_us` | spike |
| `ratio`, `i_gen2_pa`, `i_gen1_pa` | standby |

It ends with the measured spread of `t_spike_us` against a Pelgrom estimate from the kit's matching constants. `python -m aralia.matching SPEC` makes the same comparison on the spec folder of `signoff run`, over the count of samples that the spike_spread row of `signoff/tfs_pixel.toml` asks for (40), and `--config` names another configuration. Each fails when the two differ by more than a factor of 1.5 either way, or when a sample, a figure or the kit's model cannot be read. A handful of samples scatters too much for that comparison. With MC_SAMPLES=4 the spread read 0.42 % and the comparison failed.

The reports read no sample whose own check failed. They fail, naming the sample, on a standby sample with state_ok 0, an ncurve sample with write_check 0, or a spike or sweep point printed as its window. A figure whose mean is 0 or below fails the report too, except the SNM method difference, which is a difference by nature.

`make sram-mc` runs the butterfly and ncurve benches at tt with `SRAM_SAMPLES` mismatch samples (40 unless set) and prints the same table for the bitcell's margins, with histograms in `build/mc_sram/` and no Pelgrom estimate. With MC_JOBS=6 it took about two minutes on this machine.

## Layout

| Path | Contents |
|---|---|
| `src/aralia/kit.py` | the kit's rules in one table, model bins, input checks |
| `src/aralia/devices.py` | MOS strips, taps and the photodiode, drawn from paint and contact commands |
| `src/aralia/primitives/` | power-gate switch, guard ring, matched pair, dummies and tiler |
| `src/aralia/route.py` | met1 and met3 stubs to met2 tracks |
| `src/aralia/blocks/` | the blocks, each a netlist step and a layout step, and the SRAM periphery that the pattern bench uses |
| `src/aralia/templates/` | Jinja2 SPICE templates |
| `src/aralia/state.py`, `src/aralia/wiring.py` | own checks that benches print as figures: pixel states, smallest wire resistor |
| `src/aralia/fill.py`, `src/aralia/guard.py`, `src/aralia/gds.py` | fill factor of the fill bench and the guard ring check, both read from the built GDS |
| `src/aralia/spike.py` | spike times, monotonicity, threshold sensitivities and the transfer cross-check of the spike and sweep benches |
| `src/aralia/margins.py` | static noise margins, N-curve figures and write trip of the butterfly and ncurve benches |
| `src/aralia/pattern.py` | the pattern bench's schedule and sources, and the read-back that counts wrong bits |
| `src/aralia/matching.py`, `src/aralia/mc.py` | spike spread against the Pelgrom estimate, and the `make mc` and `make sram-mc` reports |
| `src/aralia/symbol.py` | the xschem symbol of a block with pin directions, and the check that xschem netlists it in the subcircuit's port order |
| `src/aralia/lef.py` | the Magic script that writes a block's LEF abstract from its saved layout |
| `src/aralia/verilog_model.py` | runs the Verilog model with its testbench under Icarus and holds its spike times to the sweep bench |
| `src/aralia/plots.py` | the matplotlib histograms and the spike time against photocurrent of the datasheets |
| `views/` | the pixel's hand-over views: the LEF abstract `tfs_pixel.lef` and the xschem symbol `tfs_pixel.sym`, both written by `make views`, and the behavioural Verilog model `tfs_pixel.v` |
| `benches/` | ngspice decks that signoff runs on the extracted cells, and the row AER and column buffer models they share |
| `signoff/` | sign-off configurations, the locked limits and the open items |
| `doc/` | design notes, the datasheets of both blocks with their figures, and the design review table |
| `studies/` | studies behind the sizes, the set-up, the standby figures, the spike spread, the sizes of the event PMOS and the event delay |

The specification and its limits are in `signoff/*.limits.toml`, copied unchanged from the lock with `rsync -rl --exclude pending ../shared/lock/ .`.

## Datasheets

`doc/tfs_pixel_datasheet.md` and `doc/ts_sram_datasheet.md` name the run behind each figure. `make figures` remakes their plots from the pixel's spec folder of a signoff run (`SPEC`, by default `build/signoff/tfs_pixel/spec`) and from the folders of `make mc` and `make sram-mc` (`MC`, `MC_SRAM`). `RUN` names those runs, and each SVG keeps it in its description. The pixel's committed figures come from

```
make figures SPEC=<clone>/build/signoff/tfs_pixel/spec MC=<tree>/build/mc MC_SRAM=<tree>/build/mc_sram RUN="runs A and B of the datasheet, at commits df7ebef and 15e30ab"
```

with the signoff run of a fresh-clone `.ci/run` at commit df7ebef and `make mc MC_JOBS=6` at commit 15e30ab, which has the same layout. The SRAM's come from the same command with `RUN="runs A and B of the datasheet, at commit 3774a00"`, after the signoff run of a fresh-clone `.ci/run` and `make mc MC_JOBS=6` and `make sram-mc MC_JOBS=6` at commit 3774a00. The SRAM has not changed since.
