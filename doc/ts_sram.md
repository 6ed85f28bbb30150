# ts_sram design note

## Design

The timestamp SRAM is the buffer that a TFS imager keeps next to its array. Its bitcell `sram_bitcell` is a 6T cell drawn by our own code under the kit's ordinary logic rules, with no SRAM core marker and no kit cell copied. The array `ts_sram8x8` tiles it 8 x 8 with the tiler primitive. A row is an 8-bit word on its own word line, and a column is one bit on its own pair of bit lines.

The cell is the thin-cell form. We draw one half and add the same half turned by 180 degrees about the cell's centre.

- Each half has a vertical NMOS column, with the pull-down under the pass gate on one diffusion, and a vertical PMOS column in the shared n-well.
- Gate row B carries one inverter's gate across its NMOS and PMOS columns. Gate row A carries the pass gate, and in the turned half the other inverter. So the two inverters and the two pass gates each form a pair that is point-symmetric about the cell's centre, which puts each pair's centroid on the same point.
- The storage node runs on li from both columns to the other inverter's poly contact, which sits between the two PMOS columns. The two storage nodes never cross, so the cross-coupling needs no metal.

The architecture names the matched pair primitive for the bitcell's pull-down and pull-up pairs. We drew them point-symmetric instead. A pair on one shared diffusion puts Q, the shared rail and QB side by side on one strip, so each storage node has to reach the gate on the far side of the other, and the two cross-couplings cross. They would then need a second layer and a wider cell. The matched pair, dummies and tiler primitives have their own tests, and the tiler builds the arrays of the tiling test below.

## Sizes

W/L in um, the same in both halves.

| Device | W/L | Role |
|---|---|---|
| PG1, PG2 | 0.42/0.15 | pass gates, gate WL |
| PD1, PD2 | 0.84/0.15 | pull-downs |
| PU1, PU2 | 0.42/0.15 | pull-ups |

The pull-down is twice as wide as the pass gate for read stability. The pull-up has the pass gate's W/L in a PMOS, so it is weaker than the pass gate, which keeps the cell writable.

## Ports

| Port | Layer | Runs | Meaning |
|---|---|---|---|
| BL, BLB | met2 | vertical, full height | bit lines |
| WL | met1 | horizontal, full width | word line, strapping the poly of both pass gates |
| VDD | met2 | vertical, full height, cell centre | supply |
| VSS | met3 rail | horizontal, full width | ground, joining the met2 ground lines on both side edges |

Q and QB are labelled on li for probing.

## Floorplan and area

- The bit line contacts, the supply contacts, the ground contacts and both taps sit on the top and bottom edges, centred on them. A row mirrored about that edge shares them.
- The word line contacts and the ground lines sit on the left and right edges. A column mirrored about that edge shares them.
- Every cell has its own taps, a p+ tap at two corners and an n+ tap beside each PMOS column. Magic's latch-up rules LU.2 and LU.3 need a tap within 15 um of every diffusion in the cell alone. The array could later move them into strap cells.

| | Width | Height | Area |
|---|---|---|---|
| sram_bitcell pitch | 5.670 um | 1.070 um | 6.067 um2 |
| sram_bitcell standalone, as `sram_bitcell.area_um2` of signoff reads it | | | 10.743 um2 |
| kit special-rule cell, a peer only | 1.200 um | 1.580 um | 1.896 um2 |

The pitch is 3.2 times the area of the kit's special-rule cell. The standalone figure includes the halves of the edge shapes that neighbours share. Every distance of the pitch comes from the rule table in `src/aralia/kit.py`.

| Across one half, from the edge | nm | Rule |
|---|---|---|
| p+ tap, half | 145 | tap around its contact |
| tap to NMOS column | 270 | a gate may not come nearer a tap than a diffusion space |
| pull-down | 840 | W |
| NMOS column to n-well | 340 | n-diffusion to n-well |
| n-well to PMOS column | 180 | n-well enclosure of p-diffusion |
| pull-up | 420 | W |
| PMOS column to n+ tap | 270 | diffusion space |
| n+ tap | 410 | tap around its contact |
| n+ tap to the other inverter's poly contact, and half the contact | 275 | poly contact to diffusion |

The last poly contact lies past the centre, so the width is the sum over both halves, 5665 nm, rounded to 5670 nm so that the centre sits on the grid. The height is two gate rows. Row B sits 295 nm above the edge, which leaves the tap on the edge 75 nm from the gate poly. Row A lies 480 nm above row B, the height of a poly contact pad and a poly space, because the two cross-coupling contacts sit one above the other.

We tried butted taps first. Magic refused them (diff/tap.3, nFET cannot abut P-diffusion), because the tap then came within 270 nm of the gate beside it.

## Tiling

The cell tiles by abutment when each odd row is mirrored upside down and each odd column left to right. The test `test_cell_and_mirrored_array_pass_magic_drc` builds a 3 x 3 array with the tiler primitive, so that every edge meets both its mirror and its copy, and Magic's full rules find no error in it. The same array without mirroring fails, and a second test keeps that case.

## Array

`ts_sram8x8` (`src/aralia/blocks/ts_sram.py`) places 64 cells with the tiler, mirrored upside down on odd rows and left to right on odd columns, as in the tiling test. The bit lines of a column run through all eight rows on met2, and the word line of a row through all eight columns on met1. The cells already hold the substrate and n-well taps and share their edge contacts, so the array adds only its port stubs and two met3 straps.

- The supply lines of the eight columns meet on a met3 strap 0.7 um below the array.
- The ground lines of the nine column edges meet on a met3 strap 0.7 um above the array. The met3 ground rail of every row joins them inside the array as well.
- Odd columns are flipped, so their BL runs on the right-hand line of the column and BLB on the left. The netlist follows the ports, not the sides.

| Port | Layer | Where |
|---|---|---|
| WL0 to WL7 | met1 | stubs 1.4 um left of the array, one per row |
| BL0 to BL7, BLB0 to BLB7 | met2 | stubs 1.4 um below the array, one per bit line |
| VDD | met3 | the strap below the array |
| VSS | met3 | the strap above the array |

The schematic `build/spice/ts_sram8x8.spice` holds the bitcell's subcircuit and the array of 64 instances `bit_rR_cC`, written from the same placement list as the layout. signoff's drc, lvs and pex pass for the array with R/C extraction. Its R/C extraction in the `.ci/run` of commit acb44d5 has 384 transistors, 4063 resistors and 5617 capacitors.

### Area per bit

| Figure | Size | um2 per bit | What it includes |
|---|---|---|---|
| ts_sram8x8 at the cell pitch | 45.36 um x 8.56 um | 6.067 | the 64 cells with their taps |
| ts_sram8x8 as signoff's `ts_sram8x8.area_um2` reads it | 510.75 um2 | 7.98 | the cells, the shared edge shapes at the border, the port stubs and both straps, no periphery |
| kit macro sky130_sram_1kbyte_1rw1r_32x256_8, from its LEF | 479.78 um x 397.5 um | 23.28 | 8192 bits with their decoders, sense amplifiers, write drivers, control and pins |
| that macro's bit cell, sky130_fd_bd_sram__openram_dp_cell, from its Magic view | 3.12 um x 1.975 um | 6.162 | one dual-port (1rw1r) cell under the kit's SRAM rules |

Our array has no drawn periphery, so only the cell figures compare like with like. Our single-port cell under the logic rules comes out at about the size of the macro's dual-port cell under the SRAM rules. The macro's cell array covers 26 % of its area (64 x 128 cells, 199.68 um x 252.8 um), and the periphery the rest.

## Layout fault

The two ground lines on the side edges meet only through the met3 rail. Our first layout had no rail, LVS refused it, and the read SNM on that extraction was 0 mV at TT, because the turned half's pull-down reached VSS through the substrate. The fault `open_ground_rail` drops the rail's via on the right edge, and signoff's lvs check fails it with "the device at (4.835, 0.775) reaches the rest of its net only through the well or substrate" (`signoff run signoff/ts_sram.toml --only faults -v`).

## Benches

The three benches run on the R/C extraction at TT 27 C, SS -40 C and FF 85 C, all at 1.8 V. butterfly and ncurve set gmin and abstol to 1e-15.

**butterfly.** One cell holds the word line low (hold) and another holds it high (read), with both bit lines at the supply. In each cell the control block pulls one storage node to a swept target through 1 kS and writes the other node, then does the same from the other node. Both curves of a condition therefore come from the two halves of one cell, also under mismatch. `python -m aralia.margins butterfly` finds the largest square in each lobe, as in "Static-noise margin analysis of MOS SRAM cells", and takes the smaller lobe.

- `hold_snm_mv` and `read_snm_mv` are the largest-square figures that the specification judges.
- A second method, the rotated-axes formulation of the same paper, gives `hold_snm_rotated_mv` and `read_snm_rotated_mv`. The project row snm_methods holds the larger difference, `snm_method_difference_mv`, at 5 mV or less. Both methods read the same curves, so the row catches a fault of either computation but not of the simulation.

**ncurve.** With the word line high and both bit lines at the supply, Q is forced from 0 to 1.8 V and the current into Q is the N-curve of "Read Stability and Write-Ability Analysis of SRAM Cells for Nanometer Technologies". `python -m aralia.margins ncurve` prints SVNM, SINM, WTV and WTI for the datasheet. These need the current to cross zero three times, rising at the stable 0, falling at the metastable point and rising at the stable 1. The reader prints the count as `ncurve_crossings` and fails the run on any other count or order. Fewer crossings come from a current of the wrong sign or a sweep that stops short of a stable point, and five from a read loop with a third stable state, where a two-state margin means nothing. On a second cell, with the word line high, BLB at the supply and a one on Q, BL is swept down from the supply. `write_trip_mv` is the BL level at which Q falls through half the supply, so a higher figure is an easier write.

The same cell is then written in two transients, with BL held 20 mV below and then 20 mV above that trip while the word line is open for 200 ns. `write_check` is 1 when the first flips the cell and the second does not. The project row write_check holds it at 1.

**pattern.** The extracted `ts_sram8x8` sits in a periphery of the library's own transistors, with kit models and no ideal switches. Only the sources that drive it are ideal. `python -m aralia.pattern bench` writes the periphery and the sources into `build/spice/ts_sram_pattern.cir` (`make netlists`), and `benches/pattern.sp` includes it.

| Part | One per | Devices, W/L in um |
|---|---|---|
| `sram_precharge` | column | a PMOS pair 1.0/0.15 from the supply to BL and BLB (matched pair primitive), and an equaliser PMOS 0.5/0.15 between them, all on PCB |
| `sram_write_driver` | column | an inverter for the data, and two NMOS stacks of 1.0/0.15, write enable above data, that pull BLB low for a 1 and BL low for a 0 |
| `sram_sense` | column | a latch of cross-coupled NMOS and PMOS pairs (matched pair primitive, common centroid, 1.0/0.15 fingers), an NMOS tail 2.0/0.15 on SAE, and PMOS isolation gates 1.0/0.15 from the bit lines, open while SAE is low |
| `sram_word_driver` | row | two inverters, 0.84/0.42 and then 2.0/1.0 |

The bench writes five patterns, each into all eight words in address order, and then reads all eight back. The patterns are checkerboard, inverse checkerboard, all zeros, all ones, and each word's own address as data (bit c of word r is bit c of r). That is 80 cycles and 320 reads of one bit.

A short between neighbouring bit lines would show in the checkerboards, whose neighbouring bits differ. A short between any two word lines would show in the address pattern, where no two words hold the same data. `tests/test_pattern.py` checks both properties of the patterns. No short was simulated.

Each cycle lasts 4 ns, and every source edge takes 50 ps. The first cycle starts at 2 ns and the run stops at 322 ns.

| Phase | Starts in the cycle | Lasts | In |
|---|---|---|---|
| precharge and equalise (PCB low) | 0.1 ns | 1.0 ns | every cycle |
| data on D | 0.1 ns | until the next write | writes |
| write enable | 1.2 ns | 1.7 ns | writes |
| word-line driver input | 1.3 ns | 1.5 ns | every cycle |
| sense enable | 1.9 ns | 1.9 ns | reads |
| latch sampled | 3.6 ns | | reads |

The sense enable rises 0.6 ns after the word-line driver's input, once a cell that the read overturns has overturned. We first fired it 0.3 ns after that input, and the cell with an open pull-down of the cross-check below then read back its 0 right. Its stored charge pulled BL down before the cell flipped, and the flip that followed lost the 0 unseen (schematic transient at TT on the patched netlist, word 5 of the inverse checkerboard). A later sense enable shows such a read as a wrong bit.

`python -m aralia.pattern decode` reads each column's latch difference (SO - SOB) at the sample time and the bit-line split (BL - BLB) at the rise of the sense enable.

- The decoder first checks, in every cycle, that the deck selected that cycle's word alone and that the sense enable was low at the split's sample and high at the latch's. It also checks that write enable is high through the word-line pulse of a write and low in a read, and that each column's data is the scheduled word while a write's word line is open. It fails otherwise. A stale include with write enable high in a read would rewrite the expected data and hide a read fault. One of our runs had read a periphery file still written for a sense enable at 0.3 ns, and its splits were taken 0.3 ns late without notice.
- A read is a 1 when SO stands at least half the supply above SOB, and a 0 when it stands at least half the supply below. Anything between has not resolved and counts as a wrong bit.
- `errors` counts every wrong bit over all five patterns, and `errors_<pattern>` splits it by pattern. Each wrong bit is printed with its pattern, word and bit.
- `bitline_split_mv` is the least bit-line split at the latch's firing over all 320 reads, signed so that a split towards the written bit is positive. The sense enable fires so late that the low bit line has nearly reached ground, so this figure says nothing about how near a read comes to failing.
- `unresolved` and `latch_least_v` show how near the latch came to its threshold.

The extracted array makes a dense matrix, because the coupling capacitors tie every cell to its neighbours and to the pieces of the supply nets. The deck therefore selects ngspice's KLU solver. In two ngspice runs of the first 3 ns of the TT deck, KLU took 9.7 s of analysis against 110 s for the default sparse solver, nearly all of it in factoring. A whole run still takes 8 to 11 minutes per corner (Results, Pattern).

## Cross-checks

| Figure | Compared with | Where | Agreement |
|---|---|---|---|
| SNM, both methods | piecewise-linear inverters whose SNM is known in closed form | `tests/test_margins.py` | 0.5 mV |
| write_trip_mv | transient writes 20 mV either side | the ncurve bench, every run | flips below, holds above |
| SVNM, WTV | the stable and metastable states of the read butterfly, both from the TT sweeps in `tests/cases/margins` | `tests/test_margins.py` | 1 mV |
| SINM, WTI | a steady current into Q (for SINM) or out of Q (for WTI) at 0.9 and 1.1 times the figure, on the schematic at TT | `tests/test_sram_bitcell.py` | holds at 0.9, flips at 1.1 |
| read-back samples | ngspice's own measure of the first read's split and latch in the clean run below | `tests/test_pattern_fault.py` | 1 mV |
| pattern errors | the same deck on the schematic at TT, clean and with bit_r5_c2's pull-down cut from ground in a copy of the netlist (a test patch) | `tests/test_pattern_fault.py` | clean: no wrong bit. Cut: wrong bits only in word 5, bit 2, in the two patterns that store a 0 there |

## Results

### Corners

From `signoff run signoff/ts_sram.toml` in the fresh-clone `.ci/run` of commit 79bf74e on two cores, after the bitcell's via change and the reader change. Every figure equals that of the earlier run of commit 30d712a to the digits shown.

| Figure | TT 27 C | SS -40 C | FF 85 C | Limit |
|---|---|---|---|---|
| hold_snm_mv | 702.8 | 738.5 | 655.0 | at least 500 (stretch) |
| read_snm_mv | 387.4 | 440.0 | 334.8 | at least 250 (stretch) |
| write_trip_mv | 651.7 | 602.6 | 693.7 | at least 450 (stretch) |
| snm_method_difference_mv | 3.3e-7 | 3.4e-7 | 3.3e-7 | at most 5 (snm_methods) |
| write_check | 1 | 1 | 1 | at least 1 (write_check) |
| svnm_mv | 623.8 | 633.5 | 615.5 | |
| sinm_ua | 220.3 | 244.4 | 199.5 | |
| wtv_mv | 964.3 | 990.9 | 936.2 | |
| wti_ua | 27.6 | 21.0 | 34.8 | |
| ncurve_crossings | 3 | 3 | 3 | |

hold_snm, read_snm and write_trip are stretch rows of the specification and met at every corner. snm_methods and write_check are the project's rows.

### Pattern

From `signoff run signoff/ts_sram.toml` in the fresh-clone `.ci/run` of commit 79bf74e on two cores, where the three pattern runs took 428 s to 442 s each, two at a time. That CI run took 1691 s in all.

| Figure | TT 27 C | SS -40 C | FF 85 C | Limit |
|---|---|---|---|---|
| errors | 0 | 0 | 0 | at most 0 (pattern_errors) |
| unresolved | 0 | 0 | 0 | |
| reads | 320 | 320 | 320 | |
| bitline_split_mv | 1740.3 | 1799.5 | 1757.3 | |
| latch_least_v | 1.800 | 1.800 | 1.800 | |

pattern_errors is the specification's binding row for the SRAM and is met at every corner. With the sense enable 0.6 ns after the word line's input, the bit line of every read has fallen nearly to ground, so the split is close to the full supply. The bench checks function and read disturbance at this timing, not read speed.

### Mismatch

The specification judges hold_snm, read_snm and write_trip in every one of 40 fixed-seed mismatch samples at TT as stretch rows (hold_snm_mismatch, read_snm_mismatch, write_trip_mismatch). The worst values are from `signoff run signoff/ts_sram.toml` in the fresh-clone `.ci/run` of commit 79bf74e. The means and the other figures are from `make sram-mc MC_JOBS=4` at the same commit, which runs both benches over the same 40 samples with `signoff sim`, and whose worst values equal signoff's. Worst is the least value, except for the method difference, where it is the greatest.

| Figure | Mean | Worst | Limit |
|---|---|---|---|
| hold_snm_mv | 688.2 | 645.4 (sample 18) | at least 500 (hold_snm_mismatch, stretch) |
| read_snm_mv | 370.3 | 307.9 (sample 30) | at least 250 (read_snm_mismatch, stretch) |
| write_trip_mv | 661.0 | 544.7 (sample 13) | at least 450 (write_trip_mismatch, stretch) |
| snm_method_difference_mv | 3.3e-7 | 3.7e-7 | at most 5 |
| write_check | 1 | 1, in all 40 samples | at least 1 |
| svnm_mv | 638.9 | 493.3 | |
| sinm_ua | 221.3 | 180.1 | |
| wtv_mv | 951.2 | 809.1 | |
| wti_ua | 27.2 | 22.8 | |

The three stretch rows are met in every sample. The N-curve crossed zero three times in every sample, or the reader would have failed the run.

Until commit 2d16ee1 the report of `make sram-mc` could not fail on a sample whose write_check was 0, and it read a figure whose mean was 0 as not defined and passed (design review, D1). Since then it fails on any such sample and names it. We reran `make sram-mc MC_JOBS=5` with the report of that commit on the same layout, and it passed with the means and worst values of the table, write_check 1 in all 40 samples.

The benches of commit d29d6b5 used a separate cell for each curve and for the transient write. Under mismatch each instance draws its own sample, and write_check then failed in 30 of 40 samples, because the transient wrote a different sample from the one whose trip was swept, and the trip spreads with a sigma of 49 mV.

## Open items

- The pattern bench reads each word once per pattern. A read that returns the right bit and only then overturns the cell is not seen, and at the bench's timing the open pull-down of the cross-check is caught only because the cell flips within 0.6 ns. A second read of every word would catch it, at 40 more cycles or half as much time again.
- The periphery exists only in the bench, as schematic transistors without layout, so signoff notes the pattern deck's kit devices that are in no layout.
- The rotated-axes method refuses a curve that folds back across the 45 degree axis, which noise of about 1 mV on a 1 mV sweep already causes. The extracted curves are smooth, and a refusal fails the run.
- Taps in every cell cost area. Worked by hand from the same rule table, a cell without taps would measure 5.09 um x 0.91 um, or 4.63 um2 against 6.07 um2.
