# ts_sram design note

## Design

The timestamp SRAM is the buffer that a TFS imager keeps next to its array. Its bitcell `sram_bitcell` is a 6T cell drawn by our own code under the kit's ordinary logic rules, with no SRAM core marker and no kit cell copied. ts_sram8x8 will tile it 8 x 8 with the tiler primitive and is not drawn yet.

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

## Layout fault

The two ground lines on the side edges meet only through the met3 rail. Our first layout had no rail, LVS refused it, and the read SNM on that extraction was 0 mV at TT, because the turned half's pull-down reached VSS through the substrate. The fault `open_ground_rail` drops the rail's via on the right edge, and signoff's lvs check fails it with "the device at (4.835, 0.775) reaches the rest of its net only through the well or substrate" (`signoff run signoff/ts_sram.toml --only faults -v`).

## Benches

Both benches run on the R/C extraction at TT 27 C, SS -40 C and FF 85 C, all at 1.8 V, with gmin and abstol at 1e-15.

**butterfly.** One cell holds the word line low (hold) and another holds it high (read), with both bit lines at the supply. In each cell the control block pulls one storage node to a swept target through 1 kS and writes the other node, then does the same from the other node. Both curves of a condition therefore come from the two halves of one cell, also under mismatch. `python -m aralia.margins butterfly` finds the largest square in each lobe, as in "Static-noise margin analysis of MOS SRAM cells", and takes the smaller lobe.

- `hold_snm_mv` and `read_snm_mv` are the largest-square figures that the specification judges.
- A second method, the rotated-axes formulation of the same paper, gives `hold_snm_rotated_mv` and `read_snm_rotated_mv`. The project row snm_methods holds the larger difference, `snm_method_difference_mv`, at 5 mV or less. Both methods read the same curves, so the row catches a fault of either computation but not of the simulation.

**ncurve.** With the word line high and both bit lines at the supply, Q is forced from 0 to 1.8 V and the current into Q is the N-curve of "Read Stability and Write-Ability Analysis of SRAM Cells for Nanometer Technologies". `python -m aralia.margins ncurve` prints SVNM, SINM, WTV and WTI for the datasheet. On a second cell, with the word line high, BLB at the supply and a one on Q, BL is swept down from the supply. `write_trip_mv` is the BL level at which Q falls through half the supply, so a higher figure is an easier write.

The same cell is then written in two transients, with BL held 20 mV below and then 20 mV above that trip while the word line is open for 200 ns. `write_check` is 1 when the first flips the cell and the second does not. The project row write_check holds it at 1.

## Cross-checks

| Figure | Compared with | Where | Agreement |
|---|---|---|---|
| SNM, both methods | piecewise-linear inverters whose SNM is known in closed form | `tests/test_margins.py` | 0.5 mV |
| write_trip_mv | transient writes 20 mV either side | the ncurve bench, every run | flips below, holds above |
| SVNM, WTV | the stable and metastable states of the read butterfly, both from the TT sweeps in `tests/cases/margins` | `tests/test_margins.py` | 1 mV |
| SINM, WTI | a steady current into Q (for SINM) or out of Q (for WTI) at 0.9 and 1.1 times the figure, on the schematic at TT | `tests/test_sram_bitcell.py` | holds at 0.9, flips at 1.1 |

## Results

### Corners

From `signoff run signoff/ts_sram.toml` in the fresh-clone `.ci/run` of commit 30d712a. The spec check of both benches at three corners took 7 s.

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

hold_snm, read_snm and write_trip are stretch rows of the specification and met at every corner. snm_methods and write_check are the project's rows.

### Mismatch

From `make sram-mc MC_JOBS=6` at commit 4de4571, which runs both benches at TT over 40 fixed-seed mismatch samples with `signoff sim`. Worst is the least value, except for the method difference, where it is the greatest.

| Figure | Mean | Worst | Limit |
|---|---|---|---|
| hold_snm_mv | 688.2 | 645.4 | at least 500 (stretch) |
| read_snm_mv | 370.3 | 307.9 | at least 250 (stretch) |
| write_trip_mv | 661.0 | 544.7 | at least 450 (stretch) |
| snm_method_difference_mv | 3.3e-7 | 3.7e-7 | at most 5 |
| write_check | 1 | 1, in all 40 samples | at least 1 |
| svnm_mv | 638.9 | 493.3 | |
| sinm_ua | 221.3 | 180.1 | |
| wtv_mv | 951.2 | 809.1 | |
| wti_ua | 27.2 | 22.8 | |

The benches of commit d29d6b5 used a separate cell for each curve and for the transient write. Under mismatch each instance draws its own sample, and write_check then failed in 30 of 40 samples, because the transient wrote a different sample from the one whose trip was swept, and the trip spreads with a sigma of 49 mV.

## Open items

- ts_sram8x8, its pattern bench and pattern_errors are not built, and stand in `signoff/pending`.
- The rotated-axes method refuses a curve that folds back across the 45 degree axis, which noise of about 1 mV on a 1 mV sweep already causes. The extracted curves are smooth, and a refusal fails the run.
- Taps in every cell cost area. Worked by hand from the same rule table, a cell without taps would measure 5.09 um x 0.91 um, or 4.63 um2 against 6.07 um2.
