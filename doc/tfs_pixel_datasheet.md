# tfs_pixel datasheet

## Description

tfs_pixel is a self power-off time-to-first-spike pixel for SKY130, after "A Second Generation Time-to-First-Spike Pixel with Asynchronous Self Power-off" (Section II). After a global reset its photodiode discharges the node N. When N crosses the event inverter's threshold the pixel requests its row, answers the row acknowledge on its column line, and then turns its own power gate off until the next reset. The time from the end of the reset to the row request encodes the photocurrent.

- 21 transistors and one photodiode in a 20 um x 20 um cell that tiles by abutment
- open-drain row and column requests in the handshake of the design note
- a static power-gate latch, so a fired pixel draws only leakage for the rest of the frame, whose keeper opens while RST clears it
- signed off with `signoff` on Magic's R/C extraction at TT 27 C, SS -40 C and FF 85 C, with every row judged at FF and TT 1.98 V 85 C as well

The design note "tfs_pixel design note" gives the circuit, sizes, floorplan and benches.

## Runs

Every figure below names one of these runs. All are on the R/C extraction of the same layout. The circuit and layout have not changed since the runs.

| Run | Command | At |
|---|---|---|
| A | `signoff run signoff/tfs_pixel.toml`, in the fresh-clone `.ci/run` | commit df7ebef |
| B | `make mc MC_JOBS=6`, 300 mismatch samples at TT | commit 15e30ab |
| C | `make -C studies/crossings REVISION=df7ebef JOBS=6`, nominal runs at nine corner crossings | commit df7ebef |

Commit 15e30ab has the layout of df7ebef. The two differ in the handshake bench and the dark-current study, which run B does not use.

## Pins

| Pin | Layer | Direction | Description |
|---|---|---|---|
| VDD | met2, full width | supply | 1.8 V |
| VSS | met2, full width | ground | ground, also the photodiode's guard ring |
| RST | met2, full width | input | global reset, active high |
| RSTB | met2, full width | input | complement of RST |
| ROWACK | met2, full width | input | row acknowledge from the row AER |
| ROWACKB | met2, full width | input | complement of ROWACK |
| ROWREQB | met2, full width | open drain | row request, active low, shared by the row |
| COLREQB | met3, full height | open drain | column request, active low, shared by the column and restored by the column buffer |

The order is that of the subcircuit, the symbol and the Verilog model. N, VP, X and PC are labelled on met2 for probing.

## Operating conditions

| Condition | Min | Typ | Max | Unit | Note |
|---|---|---|---|---|---|
| VDD | 1.62 | 1.8 | 1.98 | V | signed off at 1.8 V, every row also judged at FF and TT 1.98 V 85 C in run A, and run at 1.62 V and 1.98 V in run C |
| temperature | -40 | 27 | 85 | C | |
| photocurrent | 1 | | 10000 | pA | the range of the sweep bench |
| RST high | 1 | | | us | charges N above the threshold from 0 V |
| COLREQB bus load | | 200 | | fF | as in every bench |
| ROWREQB bus load | | 50 | | fF | as in the handshake bench |

The periphery must ignore row requests while RST is high (see Timing).

## Electrical characteristics

Typ is the nominal run of the corner. Min and max are over the 40 mismatch samples that signoff runs at each corner, where the specification asks for them. Blank cells were not run over mismatch. Each row names its run.

### TT 27 C, 1.8 V

| Parameter | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|
| spike time at 100 pA | 1207.8 | 1220.7 | 1245.6 | us | A, spike |
| spike time at 1 pA | | 92.08 | | ms | A, sweep |
| spike time at 10 nA | | 12.39 | | us | A, sweep |
| spike spread, sigma/mean at 100 pA | | 0.72 | | % | A, spike_spread |
| standby current, fired pixel | 0.0631 | 0.0693 | 0.0767 | pA | A, standby |
| standby current of the self-reset reference | 0.453 | 0.462 | 0.471 | pA | A, standby |
| standby ratio, reference over pixel | 6.07 | 6.67 | 7.31 | | A, standby |
| event inverter threshold | | 0.665 | | V | A, sweep |
| capacitance at N | | 104.5 | | fF | A, sweep |
| dark current at N | | 0.308 | | pA | A, sweep |
| error of C dV / (I + I_dark), worst of 13 currents | | 4.4 | | % | A, sweep |

### SS -40 C, 1.8 V

| Parameter | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|
| spike time at 100 pA | 1324.2 | 1338.0 | 1363.4 | us | A, spike |
| spike time at 1 pA | | 133.13 | | ms | A, sweep |
| spike time at 10 nA | | 13.54 | | us | A, sweep |
| spike spread, sigma/mean at 100 pA | | 0.65 | | % | A, spike_spread_extremes |
| standby current, fired pixel | 0.01488 | 0.01521 | 0.01543 | pA | A, standby |
| standby current of the self-reset reference | 0.1855 | 0.1859 | 0.1864 | pA | A, standby |
| standby ratio, reference over pixel | 12.03 | 12.22 | 12.47 | | A, standby |
| event inverter threshold | | 0.675 | | V | A, sweep |
| capacitance at N | | 115.0 | | fF | A, sweep |
| dark current at N | | below 0.013 | | pA | A, sweep, the dark point did not fire in its window |
| error of C dV / (I + I_dark), worst of 13 currents | | 4.7 | | % | A, sweep |

### FF 85 C, 1.8 V

| Parameter | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|
| spike time at 100 pA | 656.3 | 668.2 | 684.9 | us | A, spike |
| spike time at 1 pA | | 1.71 | | ms | A, sweep |
| spike time at 10 nA | | 10.96 | | us | A, sweep |
| spike spread, sigma/mean at 100 pA | | 1.12 | | % | A, spike_spread_extremes |
| standby current, fired pixel | 2.662 | 2.863 | 3.130 | pA | A, standby |
| standby current of the self-reset reference | 63.05 | 63.44 | 63.85 | pA | A, standby |
| standby ratio, reference over pixel | 20.31 | 22.16 | 23.76 | | A, standby |
| event inverter threshold | | 0.645 | | V | A, sweep |
| capacitance at N | | 91.8 | | fF | A, sweep |
| dark current at N | | 61.2 | | pA | A, sweep |
| error of C dV / (I + I_dark), worst of 13 currents | | 3.9 | | % | A, sweep |

At FF 85 C the dark current at N is 61 pA, so the spike time flattens below about 100 pA and reaches only 1.71 ms at 1 pA (figure below). The pixel then resolves photocurrents well below the dark current only as a small change of a short time.

### Spike time against photocurrent

![Spike time against photocurrent at the three corners](figures/tfs_pixel_spike_time.svg)

Run A, sweep bench, nominal, 13 photocurrents from 1 pA to 10 nA at each corner.

### Mismatch at TT

Run B, 300 mismatch samples of the spike and standby benches at TT 27 C. The interval is the 95 % confidence interval of sigma/mean.

| Figure | Mean | Sigma/mean | 95 % interval | Min | Max | Unit |
|---|---|---|---|---|---|---|
| spike time at 100 pA | 1220.6 | 0.70 % | 0.65 % to 0.76 % | 1200.9 | 1245.6 | us |
| standby ratio, reference over pixel | 6.72 | 3.95 % | 3.66 % to 4.30 % | 6.05 | 7.47 | |
| standby current, fired pixel | 0.0688 | 3.91 % | 3.62 % to 4.26 % | 0.0622 | 0.0770 | pA |
| standby current of the self-reset reference | 0.462 | 0.88 % | 0.82 % to 0.96 % | 0.452 | 0.474 | pA |

The same run puts the spike spread at 1.09 times a Pelgrom estimate of 0.646 % from the kit's matching constants, within the factor of 1.5 that `make mc` allows.

![Spike time at 100 pA over 300 mismatch samples](figures/tfs_pixel_mc_t_spike_us.svg)

![Standby ratio over 300 mismatch samples](figures/tfs_pixel_mc_ratio.svg)

![Standby current of the fired pixel over 300 mismatch samples](figures/tfs_pixel_mc_i_gen2_pa.svg)

![Standby current of the self-reset reference over 300 mismatch samples](figures/tfs_pixel_mc_i_gen1_pa.svg)

## Timing

### Frame

| Step | Event | TT 27 C | SS -40 C | FF 85 C | Unit | Run |
|---|---|---|---|---|---|---|
| 1 | RST rises. A pixel that fired in the last frame pulls ROWREQB low for a short while, until N is charged past the threshold. The periphery must ignore this request. | | | | | |
| 1a | RST rising to that request | 66.7 | 79.7 | 53.2 | ns | A, power_off |
| 1b | length of that request | 16.6 | 20.6 | 14.6 | ns | A, power_off |
| 2 | RST falls and integration starts | | | | | |
| 3 | ROWREQB falls after the spike time of the tables above | | | | | |
| 3a | N crossing the threshold to ROWREQB falling, at 100 pA (event delay) | 33.7 | 65.1 | 23.1 | ns | A, spike |
| 4 | ROWACK rises. The pixel releases ROWREQB and pulls COLREQB low. | | | | | |
| 5 | ROWACK rising to the power gate off (PC at 0.9 VDD), ROWACK driven through 200 ohm into 100 fF, worst of 1 pA and 10 nA. A slower ROWACK edge lengthens it. | 3.76 | 4.70 | 3.02 | ns | A, handshake |
| 6 | The column buffer restores COLREQB, and ROWACK may fall. The pixel stays off until the next RST. The column buffer must keep COLREQB low until the power gate is off (step 5, up to 5.94 ns at SS 1.62 V -40 C in run C). The benches restore it about 7 ns after it falls. | | | | | |

The specification's row ack_to_gate_off allows 20 ns for step 5. Over the 13 currents of the sweep the event delay runs from 32.9 ns to 40.9 ns at TT, 62.8 ns to 152.9 ns at SS -40 C and 22.5 ns to 24.9 ns at FF 85 C (run A, sweep).

### Two pixel rows

On the two-row bench a pixel of the first row fires across the fall of its ROWACK while a dark pixel of the second row waits. The dark pixel kept its power gate on at every corner (unfired_on 1), and its PC rose to at most 33.8 mV at TT, 32.6 mV at SS -40 C and 36.6 mV at FF 85 C (run A, two_row). At a 5 ns release delay one of the six steps gave a duplicate event of the first row's pixel at TT and one at SS -40 C. The design note covers the bench and the AER rule it assumes.

## Corner crossings

Run A judges every row of the specification at FF and TT at 1.98 V and 85 C as well as at the three corners above. There the spike time at 100 pA is 726.2 us and 837.3 us, ROWACK to power-off takes 2.67 ns and 3.24 ns, and the standby ratio is 21.5 and 28.9. The project row crossing_reset_state holds there over 40 mismatch samples each, so a pixel that fired resets at the highest supply and temperature.

Run C ran the power_off, handshake, spike, standby and sweep benches at fs and sf at 1.8 V, -40 C and 85 C, ff at 1.62 V 85 C, ss at 1.62 V and 1.98 V -40 C, and the kit's resistor and capacitor corners. The pixel held its power-off and reset states, handshook and swept monotonically at every crossing. The spike time at 100 pA ran from 608.74 us (ff 1.62 V 85 C) to 1451.51 us (ss 1.98 V -40 C), and the ROWACK to power-off delay from 3.52 ns to 5.94 ns (ss 1.62 V -40 C). The study "Corner crossings" holds the whole table.

## Layout

| Figure | Value | Run |
|---|---|---|
| cell | 20.0 um x 20.0 um, 400 um2 | A, pixel_width and pixel_height |
| photodiode junction open to light | 99.91 um2 | A, fill |
| fill factor | 0.250 | A, fill_factor |
| wiring capacitance of the extraction | 59.0 fF | A, pex |
| transistors | 21 | |

The cell tiles by abutment. Rails and buses run full width on met2, and the column request full height on met3 at the right edge.

## Views

| View | File | Made by | Checked by |
|---|---|---|---|
| layout | build/gds/tfs_pixel.gds | `make layout` | signoff drc, lvs and pex |
| schematic | build/spice/tfs_pixel.spice | `make netlists` | signoff lvs |
| symbol | views/tfs_pixel.sym | `make views` | tests/test_symbol.py, signoff rebuilt |
| LEF abstract | views/tfs_pixel.lef | `make views` | signoff lef and rebuilt |
| behavioural Verilog | views/tfs_pixel.v | written by hand | tests/test_verilog_model.py |
| datasheet | doc/tfs_pixel_datasheet.md | written by hand | |

The Verilog model makes its spike time C dV / (I + I_dark) from the TT figures of the sweep bench (C 104.55 fF, dV 1.1352 V, I_dark 0.3080 pA). It follows the frame of the Timing section with the TT delays of steps 1 and 5, and `tests/test_verilog_model.py` holds it to the bench within 10 %.

| Photocurrent | Model | Sweep bench, TT | Difference |
|---|---|---|---|
| 1 pA | 90738 us | 92075 us | -1.5 % |
| 100 pA | 1183.2 us | 1220.8 us | -3.1 % |
| 10 nA | 11.87 us | 12.39 us | -4.2 % |

The bench column is run A. The model's times are 1.5 % to 4.2 % short of the bench's, within the 4.4 % that the sweep bench reports as its transfer error for the same formula at TT. The model reads RST, ROWACK and ROWACKB, and not RSTB.

The figures are made by `make figures` from the spec folder of run A and the folder of run B.
