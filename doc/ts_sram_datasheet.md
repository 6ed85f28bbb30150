# ts_sram8x8 datasheet

## Description

ts_sram8x8 is the timestamp buffer that a time-to-first-spike imager keeps beside its pixel array. It is an 8 x 8 array of the 6T bitcell sram_bitcell, drawn by the project's own code under the kit's ordinary logic rules for SKY130. Each row is one 8-bit word on its own word line, and each column one bit on its own pair of bit lines.

- 64 bits, 8 words of 8 bits, single port
- cell pitch 5.67 um x 1.07 um, with its own taps, tiled by abutment with mirrored rows and columns
- no periphery in the cell. Precharge, write drivers, sense latches and word drivers are the pattern bench's schematic transistors.
- signed off with `signoff` on Magic's R/C extraction at TT 27 C, SS -40 C and FF 85 C

The design note "ts_sram design note" gives the cell, floorplan, benches and cross-checks.

## Runs

Every figure below names one of these runs. All are on the R/C extraction of the same layout, which has not changed since.

| Run | Command | At |
|---|---|---|
| A | `signoff run signoff/ts_sram.toml`, in the fresh-clone `.ci/run` | commit 3774a00 |
| B | `make sram-mc MC_JOBS=6`, the same 40 mismatch samples at TT as run A | commit 3774a00 |

## Pins

### ts_sram8x8

| Pin | Layer | Direction | Description |
|---|---|---|---|
| WL0 to WL7 | met1, stubs 1.4 um left of the array | input | word lines, one per word, active high |
| BL0 to BL7 | met2, stubs 1.4 um below the array | inout | true bit lines, one per bit |
| BLB0 to BLB7 | met2, stubs 1.4 um below the array | inout | complement bit lines |
| VDD | met3, strap below the array | supply | 1.8 V |
| VSS | met3, strap above the array | ground | ground |

The order of the subcircuit is WL0 to WL7, BL0 to BL7, BLB0 to BLB7, VDD, VSS.

### sram_bitcell

| Pin | Layer | Direction | Description |
|---|---|---|---|
| BL, BLB | met2, full height | inout | bit lines |
| WL | met1, full width | input | word line |
| VDD | met2, full height | supply | 1.8 V |
| VSS | met3, full width | ground | ground |

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | | 1.8 | | V |
| temperature | -40 | 27 | 85 | C |

The array is signed off at 1.8 V only. The corner crossings of the supply range are not run yet.

## Electrical characteristics

Static margins of one bitcell on its extraction. Typ is the nominal run of the corner. Min and max at TT are over the 40 mismatch samples of run A. SS -40 C and FF 85 C were not run over mismatch.

| Parameter | Corner | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|---|
| hold static noise margin | TT 27 C | 645.4 | 702.8 | 715.4 | mV | A, butterfly |
| | SS -40 C | | 738.5 | | mV | A, butterfly |
| | FF 85 C | | 655.0 | | mV | A, butterfly |
| read static noise margin | TT 27 C | 307.9 | 387.4 | 422.0 | mV | A, butterfly |
| | SS -40 C | | 440.0 | | mV | A, butterfly |
| | FF 85 C | | 334.8 | | mV | A, butterfly |
| write trip, BL level that flips the cell | TT 27 C | 544.7 | 651.7 | 761.6 | mV | A, ncurve |
| | SS -40 C | | 602.6 | | mV | A, ncurve |
| | FF 85 C | | 693.7 | | mV | A, ncurve |
| static voltage noise margin, SVNM | TT 27 C | 493.3 | 623.8 | 810.0 | mV | A, ncurve |
| | SS -40 C | | 633.5 | | mV | A, ncurve |
| | FF 85 C | | 615.5 | | mV | A, ncurve |
| static current noise margin, SINM | TT 27 C | 180.1 | 220.3 | 256.0 | uA | A, ncurve |
| | SS -40 C | | 244.4 | | uA | A, ncurve |
| | FF 85 C | | 199.5 | | uA | A, ncurve |
| write trip voltage of the N-curve, WTV | TT 27 C | 809.1 | 964.3 | 1065.0 | mV | A, ncurve |
| | SS -40 C | | 990.9 | | mV | A, ncurve |
| | FF 85 C | | 936.2 | | mV | A, ncurve |
| write trip current, WTI | TT 27 C | 22.8 | 27.6 | 32.7 | uA | A, ncurve |
| | SS -40 C | | 21.0 | | uA | A, ncurve |
| | FF 85 C | | 34.8 | | uA | A, ncurve |

The specification's stretch rows ask for a hold SNM of at least 500 mV, a read SNM of at least 250 mV and a write trip of at least 450 mV, at the three corners and in every mismatch sample at TT. Run A meets all of them. A transient write with BL 20 mV below the write trip flips the cell, and one 20 mV above does not, at every corner (write_check 1).

Standby leakage of the array is not measured yet.

### Mismatch at TT

Run B, the 40 mismatch samples of the butterfly and ncurve benches at TT 27 C.

| Figure | Mean | Sigma/mean | Min | Max | Unit |
|---|---|---|---|---|---|
| hold SNM | 688.2 | 2.2 % | 645.4 | 715.4 | mV |
| read SNM | 370.3 | 5.5 % | 307.9 | 422.0 | mV |
| write trip | 661.0 | 7.4 % | 544.7 | 761.6 | mV |
| SVNM | 638.9 | 11.5 % | 493.3 | 810.0 | mV |
| SINM | 221.3 | 7.6 % | 180.1 | 256.0 | uA |
| WTV | 951.2 | 6.8 % | 809.1 | 1065.0 | mV |
| WTI | 27.2 | 8.7 % | 22.8 | 32.7 | uA |

write_check is 1 in all 40 samples. Its least and greatest values equal those of run A, which ran the same samples.

![Hold SNM over 40 mismatch samples](figures/ts_sram_mc_hold_snm_mv.svg)

![Read SNM over 40 mismatch samples](figures/ts_sram_mc_read_snm_mv.svg)

![Write trip over 40 mismatch samples](figures/ts_sram_mc_write_trip_mv.svg)

## Function

The pattern bench writes five patterns into all eight words and reads each back, with the periphery of the bench. That is 320 reads of one bit at each corner.

| Figure | TT 27 C | SS -40 C | FF 85 C | Run |
|---|---|---|---|---|
| bits read back wrong | 0 | 0 | 0 | A, pattern |
| reads that did not resolve | 0 | 0 | 0 | A, pattern |
| least latch swing | 1.800 | 1.800 | 1.800 | A, pattern, V |

Bits read back wrong are the specification's binding row pattern_errors, which allows none.

## Timing

The pattern bench proves the array at this cycle. It does not measure how fast the array can go.

| Phase | Starts in the cycle | Lasts | In |
|---|---|---|---|
| precharge and equalise | 0.1 ns | 1.0 ns | every cycle |
| write enable | 1.2 ns | 1.7 ns | writes |
| word-line driver input | 1.3 ns | 1.5 ns | every cycle |
| sense enable | 1.9 ns | 1.9 ns | reads |
| latch sampled | 3.6 ns | | reads |

The cycle lasts 4 ns, and every source edge takes 50 ps. At this timing the low bit line has nearly reached ground when the latch fires (least split 1740 mV at TT, run A), so the read margin in time is large and not measured. Read access time, bit-line split and the shortest write pulse are not measured yet.

## Layout

| Figure | Value | Run |
|---|---|---|
| bitcell pitch | 5.670 um x 1.070 um, 6.067 um2 | the rule table of the design note |
| array at the cell pitch | 45.36 um x 8.56 um, 6.067 um2 per bit | the rule table of the design note |
| array with port stubs and straps | 510.75 um2, 7.98 um2 per bit | A, ts_sram8x8.area_um2 |
| wiring capacitance of the array's extraction | 200.2 fF | A, pex |
| transistors | 384 | |

The array has no fill factor. Its area per bit at the pitch is 3.2 times that of the kit's special-rule cell, which is drawn under the SRAM rules that this cell does not use.

## Views

| View | File | Made by | Checked by |
|---|---|---|---|
| layout | build/gds/ts_sram8x8.gds, build/gds/sram_bitcell.gds | `make layout` | signoff drc, lvs and pex |
| schematic | build/spice/ts_sram8x8.spice, build/spice/sram_bitcell.spice | `make netlists` | signoff lvs |
| datasheet | doc/ts_sram_datasheet.md | written by hand | |

The array has no symbol, LEF or Verilog view yet. The architecture asks for them of the pixel only.

The figures are made by `make figures` from the folder of run B.
