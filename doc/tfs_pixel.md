# tfs_pixel design note

## Design

tfs_pixel is the self power-off time-to-first-spike pixel of "A Second Generation Time-to-First-Spike Pixel with Asynchronous Self Power-off" (Section II), with the static PC latch, the stacked power gate and the VP n-well of the project's architecture. It has 21 transistors and one photodiode in a 20 um x 20 um cell that tiles by abutment. The 21st is the keeper switch M20, which opens the latch's keeper while RST is high (Reset of the latch).

## Ports

| Port | Layer | Direction | Meaning |
|---|---|---|---|
| VDD | met2, full width | supply | 1.8 V |
| VSS | met2, full width | supply | ground, also the photodiode guard ring |
| RST, RSTB | met2, full width | input | global reset and its complement |
| ROWACK, ROWACKB | met2, full width | input | row acknowledge and its complement |
| ROWREQB | met2, full width | open drain | row request, active low |
| COLREQB | met3, full height | open drain | column request, active low |

N, VP, X and PC are labelled on their met2 tracks for probing.

The directions of this table are `DIRECTIONS` in `src/aralia/blocks/tfs_pixel.py`. The xschem symbol `views/tfs_pixel.sym` and the LEF abstract `views/tfs_pixel.lef` are written from them and from the port order (Hand-over views).

## Sizes

W/L in um. The long channels come from the schematic study "Standby prototype" (Chosen sizes), which answers the second review's case that a short event PMOS flatters the standby ratio.

| Device | W/L | Device | W/L |
|---|---|---|---|
| M1A, M1B | 0.6/3.5 | M9, M10, M11, M12 | 0.42/0.15 |
| M2 | 0.42/1 | M13, M14 | 1.5/0.15 |
| M3 | 0.42/1 | M15A, M15B | 0.42/3 |
| M4, M5 | 0.42/0.15 | M16 | 0.42/2 |
| M6 | 1/1 | M17A, M17B | 0.42/3 |
| M7 | 0.42/1 | M18 | 0.42/0.15 |
| D1 | 10 um x 10 um | M20 | 0.42/0.15 |

The kit's pfet_01v8 GIDL follows the fit of each model bin, so the power gate sits at 0.6/3.5, away from the edges of its bin. A change of W or L there must be rerun through the study before layout.

M3, the current-feedback device, leaks from N through M4 while the pixel integrates. At 0.42/0.15 its threshold sigma is 55 mV, and at FF 85 C its leakage made the spike spread 12.9 %. At 0.42/1 its sigma is 9.6 mV and the spread is about 1 % (study "Dark current at N", design review H5). M4 stays at 0.42/0.15, because it is on while the pixel integrates. tfs_pixel_gen1 has the same sizes.

### Reset of the latch

M20 and M16 run in series from VDD to PC. M20's gate is RST, so the keeper is open while RST is high and the M15 stack pulls PC to ground with nothing against it. A pixel that fired enters RST with VP at 0 V, where M16 is fully on. Without M20 the long M15 stack does not always pull PC below M18's threshold against M16. At 85 C above 1.8 V it failed in mismatch samples, and at fs 1.98 V 85 C in the nominal pixel. M18 then holds VP near 0 V against the power gate, M16 stays on, and the latch keeps its fired state through RST, so the pixel never integrates again.

- In standby and while the pixel integrates RST is low, and M20 is on with no field across its gate. It adds no off device to the standby path, and it passes the keeper current of M16.
- The M15 stack stays narrow and long, because with the M17 stack it carries most of the standby current at TT.
- The self-reset reference has the same latch and the same keeper switch (tfs_pixel_gen1 design note).
- The row crossing_reset_state holds the reset at 1.98 V and 85 C over mismatch (Power-off bench), and the fault `keeper_switch_missing` draws the pixel without M20.

## Floorplan

- The photodiode takes the lower left corner, one n+ diffusion of 10 um x 10 um in a closed p+ ring tied to VSS. Its one contact sits at the top right corner, and its met1 stub leaves straight up.
- The NMOS row sits above the ring, the PMOS row under the VDD rail, with the VDD n-well (M13, M14, M16, M20) on the left and the VP n-well (M2 and M6) on the right.
- The power gate and the M15 and M17 stacks are too long for the rows. They sit beside the photodiode, each a single strip with its gates joined in poly. They are fitted before the PMOS row, and the PMOS row keeps its pins out of the columns of their VDD stubs, which climb through it to the rail.
- Every pin is joined to one met2 track per net. NMOS pins and the stacks beside the photodiode climb on met1, PMOS pins drop on met3, so the two rows never compete for a column.
- Port and probe labels sit at the left end of their tracks (see Extraction).

## Extraction

signoff extracts the pixel with Magic's resistance and capacitance (`parasitics = "rc"` in `signoff/tfs_pixel.toml`), as the specification asks. The netlist has 59.0 fF of wiring capacitance and 131 resistors (pex of `signoff run signoff/tfs_pixel.toml` in the fresh-clone `.ci/run` of commit df7ebef).

The probe labels of N, VP, X and PC first sat over the middle of their tracks. Magic's extraction then joined the PC and X labels to their wires through 5.3 milliohm and 7.7 milliohm resistors. A node near 1.8 V is resolved to 2.2e-16 V in double precision, so such a resistor carries current only in steps of about 40 fA, and the standby current read 59 fA high at every corner (study "Power-off transient", Results). With the labels at the left end of their tracks the smallest resistors are 0.32 ohm on VDD and 0.33 ohm on PC in the same run, which give steps of 0.7 fA. The project row wire_resistance holds the smallest resistor of the extraction at 0.25 ohm or more, where the steps are 0.9 fA. `python -m aralia.wiring` reads it from the netlist that signoff simulates. The fault `probe_labels_centred` puts the labels back over their whole tracks, and its copy fails the row with 5.3 milliohm.

## Simulation set-up

Every transient bench of the pixel uses this set-up, from the study "Power-off transient". The handshake bench departs from it in its time steps and clamps N (see Handshake bench), and the standby bench in its time steps after the handshake (see Standby bench).

| Item | Setting | Why |
|---|---|---|
| integration | `method=gear` | trapezoidal integration rings on the R/C netlist and leaves PC and VP microvolts to millivolts off, and at abstol 1e-18 it stopped at the power-off edge |
| tolerances | `gmin=1e-16 abstol=1e-16` | at least 100 times below the 16 fA standby current at SS -40 C, and runs go through at abstol 1e-17 as well |
| time step | `tran 1n`, so at most 1 ns | crossings found to within a nanosecond; 10 ns steps ran as well with gear |
| input edges | 1 ns, through 200 ohm into 100 fF of line | a row driver, not an ideal source on a sub-ohm port resistor |
| start | `.nodeset` of the standby state (PC at VDD, VP, N and X at 0 V) and of the AER flags | the latch and the AER flags are bistable |
| AER flags | B-source latches fed back through 1 ps | a flag may set on a Newton iterate while its input is still moving, so times are read from the flags, not from the bus |

A bench never relies on a run that stops. signoff counts a stopped run as a failed row, and the study found no stop with this set-up at any corner.

### Standby figure

The standby figure is a DC operating point in the state that the handshake transient reached, not the transient's late current (design review, H3). The standby bench below does this.

## Power-off bench

`benches/power_off.sp` starts the pixel in standby, with PC set and N discharged as the last frame left it. RST is high from 100 ns to 1.1 us. From the fall of RST a 100 nA photocurrent fires the pixel. The row AER answers the row request 1 ns later, holds ROWACK high for 200 ns and lowers it once the column buffer has restored COLREQB (200 fF, 2 kohm restore switch about 7 ns after the bus falls, 1 Mohm keeper). The bus pull-ups hang on their own supply. `python -m aralia.state power_off` reads the bench's log and prints two figures.

| Figure | 1 when | Row |
|---|---|---|
| reset_ok | as RST falls, PC is below 0.1 VDD, VP and N are above 0.9 VDD, and ROWREQB and COLREQB are above 0.9 VDD | reset_state |
| state_ok | the row request was latched and acknowledged and ROWACK fell, and 1 us later PC is above 0.9 VDD, VP below 0.1 V, and ROWREQB never fell below 0.9 VDD after ROWACK fell | power_off_state |

The deck runs twice. The first run ends as RST falls and gives the reset state. The second runs the whole frame, and only when VP came up above VDD/2 during reset. A pixel that keeps its fired state through RST has N near 0 V, where the flash would drive the photodiode into forward bias and stop ngspice ("Timestep too small"). Its run then keeps the failing values of the handshake, and reset_ok and state_ok print 0.

The project row crossing_reset_state holds reset_ok in every one of 40 mismatch samples at FF 1.98 V 85 C and TT 1.98 V 85 C. These are the two project corners of `signoff/tfs_pixel.toml`, at the highest supply and temperature of the datasheet, where the reset of a fired pixel has its least margin (Reset of the latch). Every other row is judged there as well. The fault `keeper_switch_missing` draws the pixel without M20 and must fail the row.

The fault `vp_pulldown_off` puts M18's gate on VSS. In `signoff sim` on a copy with its patch, power_off_state fails at every corner: at TT and SS -40 C the latch falls back (PC near 0 V, VP at 1.8 V, ROWREQB low again), and at FF 85 C VP stalls at 0.50 V (design review, R1 and R2).

## Handshake bench

`benches/handshake.sp` measures the row ack_to_gate_off. It resets the pixel from standby as the power-off bench does, and fires it with an ideal current source from N to VSS, constant from the fall of RST, once at 1 pA and once at 10 nA. The row AER and the column buffer are the subcircuits `row_aer` and `column_buffer` of `benches/aer.cir`, which the power-off bench uses as well. COLREQB carries 200 fF and ROWREQB 50 fF, and both pull-ups hang on the periphery supply.

| Figure | Meaning |
|---|---|
| t_off_1pa_ns, t_off_10na_ns | ROWACK rising through VDD/2 to PC rising through 0.9 VDD |
| state_1pa, state_10na | 1 when the pixel was requesting as the AER opened, ROWACK rose and fell, and 1 us after ROWACK fell PC is above 0.9 VDD, VP is below 0.1 V and ROWREQB has not fallen below 0.9 VDD since ROWACK fell (design review, R2) |
| t_off_ns | the larger of the two t_off, or 1000 when a crossing is missing or a check fails |
| state_ok | 1 when both currents pass every check |

The deck prints the raw crossings and levels of each run, and `python -m aralia.state handshake` reads its log, makes the checks and prints the figures. Each raw crossing is preset to a failing value and stands in the bench's may_fail (design review, R6). The fault `open_rowreq_handshake` leaves out the via between M11's row request and the ROWREQB track. In `signoff run signoff/tfs_pixel.toml` the bench then runs through and prints t_off_ns = 1000 at every corner, which fails ack_to_gate_off.

### Time steps

At 1 pA the pixel fires 1.5 ms (FF 85 C) to 134 ms (SS -40 C) after RST falls, which is too long for the 1 ns steps of the set-up. With longer steps, gear's step control let single steps of up to a microsecond cross the firing edge, and we saw three failures.

- The AER's request flag latched on a Newton iterate while X was still at 0.15 V to 0.63 V. t_off then read 11 ns to 61 ns with maximum steps from 5 ns to 20 us, against 3.92 ns with 1 ns steps (TT, 10 nA).
- The release flag set in the same step as the grant, and ROWACK never rose.
- At FF 85 C and 1 pA the PC latch was left halfway (PC 0.55 V, VP 0.75 V) with steps of 100 us, and set without an acknowledge with steps of 10 us. With 1 ns steps at 10 nA, PC stayed below 26 mV while the pixel fired.

The bench therefore runs each current twice.

- The first run takes steps of up to 100 us at 1 pA and 100 ns at 10 nA. It stops once N is below 0.5 V and gives the time at which N fell through 0.6 V.
- The second run repeats the first with a frame corner every hundredth of a step, from one and a half steps before that time to one and a half after. ngspice lands on each corner, so the firing edge is crossed in steps of 1 us or 1 ns at most.
- The AER stays closed until the pixel has requested for 1 ms (1 pA) or 1 us (10 nA). Its frame then opens with a corner every nanosecond for 50 ns, which carries the handshake.
- When ROWREQB is still above VDD/2 as the AER opens, the second run is repeated once from the first run's plot with a corner every thousandth of a step. With 1 us steps at 1 pA the solver can land the latch in its set state across the firing, with PC at 1.8 V and no acknowledge. The deck prints the runs it took as attempts_1pa and attempts_10na. A pixel that never requests takes two runs and still fails (`tests/test_handshake_deck.py`).

ROWACK thus rises 1 ns after the frame opens, with X settled, and not 1 ns after ROWREQB falls as in the power-off bench. With the AER open from the fall of RST and 1 ns steps, X was at 1.49 V when ROWACK rose, and t_off read 3.91 ns at TT and 10 nA, 0.15 ns more than the bench.

We reran the bench's `run.sp` of each corner with one change at a time. t_off moved by at most 1.4 ps.

| Change | TT 27 C | SS -40 C | FF 85 C |
|---|---|---|---|
| 10 nA with steps of at most 1 ns | -1.4 ps | 0.0 ps | 0.0 ps |
| 1 pA with steps of at most 10 us (TT, SS -40 C) or 100 ns (FF 85 C) | 0.0 ps | 0.0 ps | 0.0 ps |
| four times as many corners around the firing | 0.0 ps | 0.0 ps | 0.0 ps |

ROWREQB dips by about 10 mV when ROWACK falls with the bench's steps, and by 52 mV with 1 ns steps, both far from the 0.18 V that the check allows.

### N clamp

The kit's photodiode model stops ngspice ("Timestep too small") when its junction passes slowly through 0.1 V of forward bias, where its sidewall capacitance (php = 0.2 V) changes to its forward-bias form. A lone photodiode with 10 nA drawn from its cathode stopped there with steps of up to 100 ns and ran through with 1 us steps. X falling at power-off kicks N to about -0.1 V at FF 85 C, and 10 nA pulls it further, so runs at TT and FF 85 C stopped before the check.

The bench clamps N at -50 mV through 500 ohm. The clamp carries no current while N is above -50 mV, which holds until X falls at power-off, and without it t_off at TT differed by less than 1 ps before the run stopped.

### Handshake results

The figures come from `signoff run signoff/tfs_pixel.toml` in the fresh-clone `.ci/run` of commit df7ebef. Every run took one attempt.

| Corner | Pixel fires at 1 pA | t_off_1pa_ns | t_off_10na_ns | t_off_ns | state_1pa, state_10na, state_ok |
|---|---|---|---|---|---|
| TT 27 C | 92.0 ms | 3.764 | 3.763 | 3.764 | 1, 1, 1 |
| SS -40 C | 133.0 ms | 4.703 | 4.695 | 4.703 | 1, 1, 1 |
| FF 85 C | 1.75 ms | 3.023 | 3.024 | 3.024 | 1, 1, 1 |
| FF 1.98 V 85 C | 1.79 ms | 2.673 | 2.673 | 2.673 | 1, 1, 1 |
| TT 1.98 V 85 C | 2.05 ms | 3.241 | 3.241 | 3.241 | 1, 1, 1 |

| Corner | PC and VP 1 us after ROWACK falls, 1 pA | The same, 10 nA | Lowest ROWREQB after ROWACK falls |
|---|---|---|---|
| TT 27 C | 1.79999 V, 0.40 uV | 1.79999 V, 0.46 uV | 1.79 V |
| SS -40 C | 1.79999 V, 0.48 uV | 1.79999 V, 0.58 uV | 1.79 V |
| FF 85 C | 1.79999 V, 0.34 uV | 1.79999 V, 0.37 uV | 1.79 V |
| FF 1.98 V 85 C | 1.97999 V, 0.33 uV | 1.97999 V, 0.36 uV | 1.97 V |
| TT 1.98 V 85 C | 1.97999 V, 0.38 uV | 1.97999 V, 0.43 uV | 1.97 V |

At fs 1.8 V -40 C the first 1 pA run landed the latch in its set state with no acknowledge, and its repeat handshook with t_off 3.958 ns (study "Corner crossings" at commit df7ebef).

The fastest of five repeats of one run took 3.1 s at TT, 3.8 s at SS -40 C and 2.4 s at FF 85 C (`ngspice -b run.sp` in the run folders of that run, one thread), and the slowest up to 5.5 s, against the 3 s of the architecture. Most of it goes to the two runs at 1 pA, whose steps stay at 100 us until the pixel fires.

## Standby bench

`benches/standby.sp` measures the rows standby_ratio, standby_ratio_mismatch, standby_current and reference_standby. tfs_pixel and the self-reset reference tfs_pixel_gen1 (tfs_pixel_gen1 design note) sit in one deck, each on its own 1.8 V supply and in its own row and column, with the `row_aer` and `column_buffer` of `benches/aer.cir`. The bus pull-ups hang on a third supply, so each figure is the current of one pixel's VDD pin (design review, R8).

### Normal operation

The deck prints raw readings, and `python -m aralia.state standby` reads its log, makes every check below and prints the figures.

- Both pixels start in the standby state that the last frame left. RST is high from 100 ns to 1.1 us.
- From the fall of RST a 100 nA flash fires each pixel until its row request is latched. Its AER acknowledges, the column buffer restores COLREQB, and ROWACK falls about 1.5 us after RST falls.
- The transient runs on into 1.1 ms of dark. At its end the bench checks that tfs_pixel has PC above 0.9 VDD and VP below 0.1 V, that tfs_pixel_gen1 has S above 0.9 VDD, N above 0.95 VDD and X below 0.1 V, and that both ROWACK are low with ROWREQB and COLREQB above 0.9 VDD.
- A DC operating point then starts from the nodesets of the same state, and the bench checks the state again. Its supply currents are the figures i_gen2_pa and i_gen1_pa.
- A 10 ms transient starts from that operating point with the stimulus frozen in standby. The mean current over 0.5 ms to 1.5 ms and over 9 ms to 10 ms must agree within 5 % for each pixel (design review, R1). Single points of the transient carry a floor of about 1 fA at SS -40 C, 6 % of tfs_pixel's current, so the samples are means over 1 ms.
- The operating point is repeated with gmin and abstol at 1e-17. The larger relative shift of the two currents is the figure tolerance_shift, and it is 1 or more when that point leaves the standby state. The project row standby_tolerance holds it under 0.05.
- ratio is i_gen1_pa over i_gen2_pa, and 0 when the handshake of either pixel did not complete or any state check or hold sample failed (state_ok = 0).

The transient's mean current over its last 100 us is printed as tran_gen2_pa and tran_gen1_pa and gates nothing. At SS -40 C it reads 3.5 times the operating point for tfs_pixel (design review, H3).

### Time steps

Gear stepped across the 100 nA flash in a few long steps, the 200 ns hold of the AER settled inside one step, and ROWACK never rose. A pulse source with corners every 5 ns from 1 us to 5 us holds the steps short through the flash and the handshake. After 5 us the steps may grow to 10 us. With corners every 1 ns from 1 us to 4 us the first transient took 21 s at TT, and with corners every 5 ns it takes about 8 s.

### Standby results

From `signoff run signoff/tfs_pixel.toml` in the fresh-clone `.ci/run` of commit df7ebef, bench standby. Currents in pA.

| Corner | i_gen2_pa | i_gen1_pa | ratio | state_ok | tolerance_shift | Hold shift, gen2 and gen1 | tran_gen2_pa, tran_gen1_pa |
|---|---|---|---|---|---|---|---|
| TT 27 C | 0.0693 | 0.462 | 6.67 | 1 | 0.0032 | 0.20 %, 0.014 % | 0.086, 0.597 |
| SS -40 C | 0.0152 | 0.186 | 12.2 | 1 | 0.0365 | 0.52 %, 0.03 % | 0.055, 0.341 |
| FF 85 C | 2.863 | 63.44 | 22.2 | 1 | 0.0003 | 0.001 %, below 0.0001 % | 2.863, 63.44 |
| FF 1.98 V 85 C | 2.972 | 63.82 | 21.5 | 1 | 0.00007 | 0.0006 %, 0.0001 % | 2.972, 63.82 |
| TT 1.98 V 85 C | 2.164 | 62.60 | 28.9 | 1 | 0.0002 | 0.002 %, below 0.0001 % | 2.164, 62.60 |

At SS -40 C in the same run the operating point at ten times lower gmin and abstol reads 0.01466 pA against 0.01521 pA, the shift of 3.65 % that sets tolerance_shift.

Over 40 mismatch samples at TT (same run, row standby_ratio_mismatch) every sample is in its standby state. The ratio runs from 6.07 (sample 32) to 7.31 (sample 39), with a mean of 6.75. i_gen2_pa runs from 0.0631 to 0.0767 and i_gen1_pa from 0.453 to 0.471.

The specification judges the same ratio over 40 samples at SS -40 C and FF 85 C as well (row standby_ratio_mismatch_extremes, design review H5). In the same run every sample holds its state. The ratio runs from 12.03 (sample 13) to 12.47 at SS -40 C (mean 12.21) and from 20.31 (sample 32) to 23.76 at FF 85 C (mean 22.36).

In some samples the operating point at gmin and abstol 1e-17 does not converge on its nodesets. ngspice falls back to gmin stepping, which ignores them, and lands in another state, so tolerance_shift reads far above 0.05. In the same run that happens at SS -40 C in samples 28 and 1 (8.2e6 and 168), and samples 2, 7, 13 and 34 read 0.050 to 0.051. No TT or FF 85 C sample reads above 0.05. The samples' figures at 1e-16 are in their state, and the row standby_tolerance is judged without samples, at the corners of the configuration.

### Where the current flows

The study "Standby contributors" traced both currents device by device on the R/C extractions of commit 3c3680e, which have no keeper switch M20, as an operating point in the same state with a sense source in every terminal on VDD or VSS. Its totals agreed with the bench of that layout within 2.1 %. In standby M20 is on in series with M16, and the table's current through M16 flows through both.

| Corner | tfs_pixel | tfs_pixel_gen1 |
|---|---|---|
| TT 27 C | subthreshold current of the M15 and M17 stacks, fed from VDD through M16 (63 %), GIDL of M1A (34 %) | photodiode dark current through M19 (47 %), GIDL of M6 (32 %), M21A and the latch stacks about 5 % each |
| SS -40 C | GIDL of M1A (96 %) | GIDL of M6 (91 %), GIDL of M21A (8.7 %) |
| FF 85 C | the M15 and M17 stacks, subthreshold (63 %) and junction (25 %), M1A mostly junction (12 %) | photodiode dark current (91 %) |

At SS -40 C the ratio is close to one plus the GIDL of M6 over that of M1A, 1 + 0.168 / 0.0158 = 11.6, against 11.4 at the pins in that study. M1A is the power-gate device with its drain at VP, and M21A is the same device at the same bias in the reference.

### Hazards

- M6 at 1/1 sits where four pfet_01v8 model bins meet. Its GIDL at SS -40 C reads 0.158 pA to 0.196 pA, depending on the bin ngspice takes, which depends only on how W and L are written. The extracted netlist takes 0.168 pA. Over that span the SS ratio would run from about 10.6 to 12.9. A size inside one bin would make the figure independent of number formatting, but M6 also sets the inverter threshold, which is settled with the spike_time nominal.
- With M6 undersized to 0.42/4.2, the fault of the spike_time rows, the first transient stops at the power-off edge in 6 of 40 samples at TT and in the nominal run at SS -40 C ("Timestep too small"). M6's larger gate drives N to -0.1 V there, and Newton does not converge with gmin and abstol both at 1e-16. The power-off bench stops the same way at SS -40 C. We have not found a bench mend, and the case stays open (design review, B2). M6 at 0.42/1 and at 0.42/0.15 runs every sample (study "Event PMOS sizes").
- At SS 1.62 V -40 C, a corner crossing outside the specification's corners, tfs_pixel draws about 3 fA. The operating point at 1e-16 then moves by 19 % in its rerun at 1e-17, and standby_tolerance is missed there. The 0.32 ohm VDD wire also passes current only in steps of about 0.6 fA. An operating point at 1e-17 read through a 1 kohm sense resistor moves by 1.35 % at abstol 1e-18, but its rerun at gmin 1e-18 lands in the fired state, and at SS -40 C the rerun at 1e-17 already failed in samples 1 and 28 (study "Corner crossings", Standby tolerance, design review E2). The bench keeps 1e-16.
- The schematic study "Standby prototype" gave its photodiode `pj=40`, which the kit's diode does not take, so its perimeter stayed at 1 um. The drawn diode has its 40 um, and its dark current at FF 85 C is 58.2 pA, not the 42.6 pA of that study.

## Spike bench

`benches/spike.sp` measures the spike time at 100 pA, from RST falling through VDD/2 to ROWREQB falling through VDD/2. It feeds the rows spike_spread and spike_time_tt, _ss_cold and _ff_hot. The pixel, its buses, the row AER and the column buffer are those of the handshake bench, and the photocurrent is an ideal source from N to VSS, constant from the fall of RST.

### Normal operation

- A DC sweep of N in 20 mV steps, with N and PC forced (see Sweep bench), finds where the event inverter switches. The bench uses it only to place its time steps.
- The pixel starts in standby with N discharged, and RST is high from 100 ns to 1.1 us. The bench checks the reset state as RST falls (design review, H2) with the limits of reset_state.
- The first run keeps the AER closed and stops once N is 30 mV below the threshold. It gives the time at which N crosses the threshold.
- The second run repeats the first with fine steps around that time and opens the AER 3 % of the spike time later. The AER acknowledges, the column buffer restores COLREQB and ROWACK falls. When the event delay spans fewer than four of its steps, the run is repeated with 0.5 ns steps across the event.
- `python -m aralia.spike spike` prints t_spike_us. It prints the window, 2001.2 us, when the reset state fails, when N never crosses the threshold, when ROWREQB falls only after the AER opened, or when ROWACK does not rise and fall after it (design review, R6).
- It also prints event_delay_ns, event_step_ns and event_ok (see Event delay). Project row event_delay_resolved holds event_ok.

### Time steps

Three things set the steps, and the sweep bench shares them.

- The AER's flags latch on Newton iterates in long steps (see Handshake bench). With the AER open from the fall of RST and steps of 2 us, ROWACK rose with X at 0.18 V at TT, and at SS -40 C ROWREQB never crossed VDD/2. So the AER opens only after ROWREQB has fallen.
- With steps of 1.5 % of the time, or of a thousandth of the window, across the firing, the solver at FF 85 C sometimes landed the firing in the standby state in one step (PC at 1.8 V, VP and X near 0 V, no request). At TT and 1 pA it did so once with corners every 1/3000 of the time. It is the solver's doing. A DC sweep of N with PC left free keeps PC below 0.2 mV and VP above 1.70 V through the whole swing at TT, and runs with finer steps fire. The first run therefore stops on N, which falls through the threshold in either case.
- The second run has a frame corner every 2 % of the time up to 3 % before the crossing, then one every 1/3000 of the crossing time up to 3 % after it. Its charge tolerance is 1e-18 C. The default of 1e-14 C is ten times the charge of a 1 fF node at 1 V, and with it the step control ignores the pixel's small nodes. When PC still rises before ROWACK, the run is repeated with the fine corners shifted by a third of their spacing. With the repeat for the event delay (see Event delay) a spike run takes at most four runs, and attempts_100pa prints how many it took. In the `signoff run signoff/tfs_pixel.toml` of the fresh-clone `.ci/run` of commit 2d16ee1, 104 spike runs took one and 19 mismatch samples took two, each for the event delay. Their widest steps across the event were 0.26 ns to 0.27 ns, so none of them was a firing landed in standby. The sweep bench has neither this repeat nor trtol 1. In that of commit 5e1b959, before the event delay's repeat, every spike run took one except one of the 40 samples at FF 85 C, which took two. Every point of the sweep took one in both runs. With M3 at 0.42/0.15 the sweep's 1 pA at FF 85 C and 5 pA at TT took two.

We checked the accuracy at TT and 100 pA with single runs of fixed maximum step and the AER closed. They fired at 1.22319 ms (2 us steps), 1.22522 ms (1 us), 1.22641 ms (200 ns), 1.22652 ms (100 ns) and 1.22657 ms (20 ns). The bench reads 1.22636 ms, 0.02 % early against the 20 ns run, and the sweep bench at 100 pA agrees with it within 0.01 %.

One spike run takes about 7 s against the 3 s of the architecture, and about 12 s with the repeat of the event delay. These are `ngspice -b run.sp` in copies of the nominal TT folder (6.8 s and 7.1 s) and of sample 29 at FF 85 C (11.8 s), with signoff's `.spiceinit` and one thread, while other runs used the machine's other cores. The spike deck of commit 5e1b959 ran in 6.3 s the same way.

### Event delay

event_delay_ns runs from N falling through the event inverter's threshold to ROWREQB falling, at 100 pA. A second DC sweep, in 0.2 mV steps from 5 mV below the first sweep's crossing to 15 mV above, gives the threshold. At 100 pA N falls about 1 mV per microsecond, so the 4 mV error of the 20 mV sweep would be 4 us of delay.

N does not fall slowly through that threshold. As X rises, the current feedback through M3 and M4 pulls N down, so N crosses the threshold in a fast fall, and the delay depends on the steps that the solver takes across it (design review, D4).

- The deck takes the delay as one interval, `meas tran ... trig v(xdut.n) ... targ v(rowreqb) ...`, because a measure keeps seven digits of each time, a nanosecond at 1 ms. It prints the widest step between the two crossings as event_step_ns.
- The spike run's truncation error factor trtol is 1, not ngspice's 7. With 7 the widest step across the event was 16.3, 45.7 and 22.9 ns at TT, SS -40 C and FF 85 C, wider than the delay it spanned (study "Event delay").
- The delay counts once it spans four steps. When it does not, the run is repeated with a corner every 0.5 ns from 0.2 us before the crossing to 0.6 us after ROWREQB fell, as the handshake bench does across its firing. Up to the first corner the repeat takes the same steps as the run before it. The first run cannot place such a window, because it finds the firing only to within one of its steps, about 2 us.
- `python -m aralia.spike spike` prints event_ok 1 when the delay is positive, equals ROWREQB falling less the threshold crossing to the digits of the two measures, and spans at least four steps. Otherwise event_delay_ns and event_step_ns print the window, and the spike time stands. Project row event_delay_resolved holds event_ok at 1 at each corner.

| Corner | event_delay_ns | Widest step | 40 samples, least to greatest | Before, commit 5e1b959 |
|---|---|---|---|---|
| TT 27 C | 33.74 | 6.94 ns | 31.63 to 35.77 | 12 |
| SS -40 C | 65.12 | 7.06 ns | 58.21 to 73.08 | 32 |
| FF 85 C | 23.10 | 2.48 ns | 22.09 to 24.12 | 15.8 |
| FF 1.98 V 85 C | 15.13 | 1.33 ns | | |
| TT 1.98 V 85 C | 18.35 | 2.19 ns | | |

The figures are from `signoff run signoff/tfs_pixel.toml` in the fresh-clone `.ci/run` of commit df7ebef. Each nominal run counted its delay in its first spike run. Of all 125 spike runs, 16 mismatch samples needed the repeat (9 at TT, 1 at SS -40 C and 6 at FF 85 C), and every run counted its delay. The before column took the delay as the difference of two printed times, and the spike deck of that commit spans the event with steps wider than the delay (study "Event delay").

The study "Event delay" reruns each nominal run with its steps held to a tenth of the bench's widest step. On the layout of commit 2d16ee1 it read 33.38, 64.52 and 22.91 ns, and the bench of that commit read 1.26 %, 0.78 % and 0.61 % short of it (`make -C studies/event_delay REVISION=2d16ee1`), where the study's check allows 10 %. We have not rerun it on the layout with M20. The delay is below 0.005 % of the spike time at every corner.

### Spike results

The rows' nominals are the spike times of `signoff run signoff/tfs_pixel.toml` in the fresh-clone `.ci/run` of commit 5e1b959, with M3 at 0.42/1. The layout with the keeper switch M20 reads the last column, in the fresh-clone `.ci/run` of commit df7ebef.

| Corner | Nominal t_spike_us | Row | Limits | M3 at 0.42/0.15 (commit 79bf74e) | With M20 (commit df7ebef) |
|---|---|---|---|---|---|
| TT 27 C | 1219.77 | spike_time_tt | 1158.8 to 1280.7 | 1225.26 | 1220.74 (+0.080 %) |
| SS -40 C | 1336.66 | spike_time_ss_cold | 1269.9 to 1403.4 | 1343.59 | 1337.98 (+0.099 %) |
| FF 85 C | 667.58 | spike_time_ff_hot | 634.3 to 700.9 | 652.22 | 668.24 (+0.099 %) |

The rows allow 5 % either way, rounded inward to 0.1 us (design review, H4). The spike time at 100 pA sets the conversion gain that the imager's timestamp counter is sized for. 5 % is about seven times the per-pixel sigma of the 300-sample run of `make mc` (0.70 %, below) and more than ten times the sweep's numerical tolerance, so a layout change that moves the conversion gain by more is seen. The bands were 10 % until the undersized event PMOS was found to move the TT spike time by 7.8 % only. They stand in `signoff/tfs_pixel.toml` and move into the lock unchanged once the floorplan is final. They moved with the layout that lengthened M3, by -0.45 %, -0.52 % and +2.35 %. The layout with M20 moves the spike times by a tenth of a percent, a seventh of the per-pixel sigma, and the nominals stay.

| Row, 40 samples | Corner | Mean (us) | sigma/mean | 95 % interval | Least, greatest (us) | M3 at 0.42/0.15 (commit 79bf74e) |
|---|---|---|---|---|---|---|
| spike_spread | TT 27 C | 1220.9 | 0.724 % | 0.593 % to 0.929 % | 1207.8, 1245.6 | 0.638 % |
| spike_spread_extremes | SS -40 C | 1338.2 | 0.651 % | 0.533 % to 0.836 % | 1324.2, 1363.4 | 0.503 % |
| spike_spread_extremes | FF 85 C | 667.4 | 1.124 % | 0.921 % to 1.443 % | 656.3, 684.9 | 12.92 % (359.0 to 696.7 us) |

The samples are those of the same run of commit df7ebef.

With M3 at 0.42/0.15 the dark current at N was about 40 % of the 100 pA signal at FF 85 C, and the subthreshold leakage of M3 set most of its spread, with a threshold sigma of 55 mV (design review H5). The study "Dark current at N" traces each path into and out of N and predicts the spread from each device's sensitivity to its own threshold. `make dark-current` holds the prediction against the measured spread of the last signoff run, and CI runs it.

| Corner | Predicted | Measured | Measured over predicted |
|---|---|---|---|
| FF 85 C, M3 at 0.42/0.15 | 9.95 % | 12.92 % | 1.30 |
| FF 85 C, M3 at 0.42/1 | 0.957 % | 1.124 % | 1.17 |
| SS -40 C, M3 at 0.42/1 | 0.674 % | 0.651 % | 0.97 |

The 0.42/0.15 row is the study's run on the extraction of commit def3825 against the samples of commit 79bf74e, which has the same layout. The others come from `make dark-current` in the fresh-clone `.ci/run` of commit df7ebef.

`make mc` ran the spike and standby benches on 300 samples at TT at commit 15e30ab, which has the layout of df7ebef (MC_JOBS=6). The 0.724 % of the 40 samples of the signoff run lies inside the 300 samples' interval, and their 0.702 % inside the interval of the 40.

| make mc, 300 samples at TT | mean | sigma/mean | 95 % interval | least | greatest |
|---|---|---|---|---|---|
| t_spike_us | 1220.6 | 0.702 % | 0.650 % to 0.763 % | 1200.9 | 1245.6 |
| standby ratio | 6.722 | 3.95 % | 3.66 % to 4.30 % | 6.048 | 7.469 |
| i_gen2_pa | 0.06885 | 3.91 % | 3.62 % to 4.26 % | 0.06217 | 0.07705 |
| i_gen1_pa | 0.4621 | 0.883 % | 0.818 % to 0.960 % | 0.4521 | 0.4743 |

### Matching cross-check

`make matching` (`python -m aralia.matching` on the spec folder of the signoff run) holds the measured spread against a Pelgrom estimate, and CI runs it after `signoff run`. A shift of the inverter threshold moves the spike time by the shift over the swing VDD - v_trip. The threshold's sigma is that of M7 and of M6, each times its sensitivity from the sweep bench.

The constants come from the models that signoff simulates, the kit's continuous models. Their mismatch term is 3.356 mV um for nfet_01v8 and 5.856 mV um for pfet_01v8 over the square root of W L. For nfet_01v8 the model scales the whole threshold term by three factors of W and L, which come to 1.851 for M7 at 0.42 um x 1 um. The pfet_01v8 term is not scaled.

| Item | Value |
|---|---|
| sigma of M7, 0.42/1 | 3.356 / 0.648 x 1.851 = 9.59 mV |
| sigma of M6, 1/1 | 5.86 mV |
| sensitivity to M7, to M6 (sweep, TT) | 0.745, 0.291 |
| threshold sigma | 7.34 mV |
| swing VDD - v_trip | 1.135 V |
| estimate | 0.646 % |
| measured, 40 samples, M3 at 0.42/1 | 0.724 % (0.593 % to 0.929 %), fresh-clone `.ci/run` of commit df7ebef |
| measured over estimate | 1.119 (`make matching` in the same `.ci/run`), and 1.086 for the 300 samples of `make mc` at commit 15e30ab, against 0.987 with M3 at 0.42/0.15 and 1.235 for the 300 samples of make mc on that layout |

The check fails beyond a factor of 1.5 either way. The architecture's figure of about 0.4 % uses the bare constants. With 5.18 mV for M7, as the binned models give, the estimate would be 0.371 %, a factor of 1.95 below the measurement of 0.724 % and outside the check. The scaling in the continuous models accounts for the whole gap.

### Undersized event PMOS

Three fault entries draw a wrong M6 in tfs_pixel, and the self-reset reference keeps its own M6 at 1/1. The patch `tests/faults/undersized_event_pmos.patch` draws M6 at 0.42 um x 4.2 um, a tenth of its W/L, and the entries `undersized_event_pmos_tt` and `undersized_event_pmos_ff_hot` must fail spike_time_tt and spike_time_ff_hot. The patch `tests/faults/minimum_event_pmos.patch` draws M6 at the kit's minimum of 0.42 um x 0.15 um, and the entry `undersized_event_pmos_minimum` must fail spike_time_tt. Each faulty layout is DRC and LVS clean. In `signoff run signoff/tfs_pixel.toml` in the fresh-clone `.ci/run` of commit 50c0412 all three are caught, at 1314.6 us and 1105.2 us against 1158.8 us to 1280.7 us at TT, and at 737.2 us against 634.3 us to 700.9 us at FF 85 C.

| M6 W/L (um) | TT 27 C | SS -40 C | FF 85 C | v_trip at TT |
|---|---|---|---|---|
| 1/1, as drawn | 1219.77 us | 1336.66 us | 667.58 us | 0.6689 V |
| 0.42/1 | 1213.44 us (-0.52 %) | 1323.38 us (-0.99 %) | 664.42 us (-0.47 %) | 0.6527 V |
| 0.42/4.2, undersized | 1314.61 us (+7.77 %) | 1401.35 us (+4.84 %) | 737.23 us (+10.43 %) | 0.6118 V |
| 0.42/0.15, minimum | 1105.21 us (-9.39 %) | 1220.96 us (-8.66 %) | 586.99 us (-12.07 %) | 0.7302 V |

The figures come from the study "Event PMOS sizes" (`make -C studies/event_pmos`), which runs `signoff sim signoff/tfs_pixel.toml` nominal at the three corners on a copy of commit d5c0d7c with each patch. The undersized M6 misses the 5 % of spike_time_tt and spike_time_ff_hot and stays inside that of spike_time_ss_cold. The minimum M6 misses all three.

We check the moves by hand. N falls from VDD to v_trip at a nearly constant current, so the spike time scales with the swing VDD - v_trip of the spike bench and with the capacitance at N, which the sweep bench prints as c_n_ff at TT. Both come from the study's runs on commit d5c0d7c.

| M6 W/L (um) | Swing | c_n_ff | Swing times capacitance | Simulated |
|---|---|---|---|---|
| 1/1 | 1.1311 V | 104.28 fF | | |
| 0.42/4.2 | 1.1882 V (+5.05 %) | 107.10 fF (+2.71 %) | +7.90 % | +7.77 % |
| 0.42/0.15 | 1.0698 V (-5.42 %) | 101.50 fF (-2.67 %) | -7.94 % | -9.39 % |

The sweep bench takes the capacitance halfway through the swing only, and with the short M6 the estimate falls 1.5 points short of the simulation. Both agree in sign and within a fifth of the move. The threshold moves little because M7 sets most of it. So the undersized M6 stays inside the 10 % band that the first review's R4 set at TT, and the band is now 5 % (design review, H4).

## Sweep bench

`benches/sweep.sp` runs the spike bench at the 13 photocurrents of the row spike_monotonic, 1, 2, 5 ... 10 nA, and once in the dark, in one control block. Before them it finds the event inverter's threshold and the capacitance at N.

### Normal operation

- N is forced through 1 S to a swept source and PC is held at 0 V, so the pixel sits in its integrating state whatever the nodesets. N is swept in 20 mV steps and then in 0.2 mV steps around the crossing. v_trip is N where X crosses VDD/2. Through 1 mS the loop through M3 pulled N off its source, and the thresholds read 2 mV to 12 mV apart with the direction and step of the sweep.
- The sweep is repeated with VDD raised by 10 mV, which raises the source and body of M6 together and so lowers its threshold voltage by 10 mV, and with VSS raised by 10 mV, which does the same for M7. The shifts of v_trip over 10 mV are sensitivity_p and sensitivity_n.
- An AC analysis at 1 MHz, with N held halfway between VDD and v_trip, gives c_n_ff as the imaginary part of the admittance at N.
- Each current then runs as the spike bench does. The window holds 200 fC, enough for 1 pA at SS -40 C. The dark run has a window of 10 s. The AER opening and the steps across the event differ from the spike bench (see Opening and event delay).
- The first run at 1 pA is repeated with gmin and abstol at 1e-17. The relative shift of its threshold crossing is tolerance_shift, which the project row sweep_tolerance holds under 0.05.
- VSS is tied to ground through 1 milliohm, with no source in it, and a current source into that resistor raises VSS by 10 mV for sensitivity_n. An ideal VSS source carries the sum of every return current of the R/C netlist, and that sum jitters by femtoamperes from one Newton iteration to the next. In the rerun at abstol 1e-17 its branch current could not converge, and with M3 at 0.42/1 the run at SS -40 C stopped 43 us into the 1 pA transient ("Timestep too small", trouble with node vss#branch), which voided the whole sweep. With M3 at 0.42/0.15 and M6 at 0.42/1 the run at TT stopped the same way 8.2 us in, and the present bench runs that layout through (design review, B1). The pixel's largest currents, tens of microamperes while it fires, lift VSS through the resistor by tens of nanovolts.
- `python -m aralia.spike sweep` prints the figures below. A point that fails any check of the spike bench prints its window, and monotonic is then 0 (design review, R6).

| Figure | Meaning |
|---|---|
| t_1pa_us ... t_10na_us | spike time at each current |
| monotonic | 1 when every point fired and was answered and the times fall strictly with the current |
| worst_step | the largest ratio of a spike time to that at the next lower current, 1 when a point failed |
| v_trip_v, swing_v | threshold, and VDD less the threshold |
| sensitivity_n, sensitivity_p | shift of the threshold per volt of threshold shift of M7 and of M6 |
| c_n_ff | capacitance at N halfway through the swing |
| i_dark_pa, dark_fired | dark current, or its upper bound when the dark run did not fire |
| transfer_error, transfer_worst_pa | largest relative error against C*dV/(I + I_dark), and the current where it falls |
| tolerance_shift | relative shift of the 1 pA crossing at ten times lower gmin and abstol |
| event_delay_1pa_ns ... event_delay_10na_ns | from N crossing v_trip to ROWREQB falling at each current, or the window when the delay did not count |

### Opening and event delay

The runs of the pixel's benches at the corner crossings (study "Corner crossings") found two faults of this bench, and neither of the pixel (design review, E1 and E2).

- The AER opened at 3 % of the crossing time after the crossing. At SS 1.62 V -40 C and 10 nA that is 402 ns, and ROWREQB fell 432 ns after the crossing, so the point was printed as its window and monotonic read 0. The AER now opens 3 % after the crossing and no sooner than 2 us after it, more than twice the longest delay of any crossing (693 ns, SS 1.62 V -40 C at 2 nA).
- The second run has a corner every 1/3000 of the crossing time near the event, 31 us at 1 pA at TT, against an event delay of about 33 ns. Each current now prints event_delay_<current>_ns with the widest step across it, and the reader counts a delay only on the spike bench's terms (Event delay). When the delay spans fewer than four steps, the run is repeated, at most twice, with 4000 pacing corners, 2 ns apart or wider, from one fine spacing and 0.2 us before the crossing to one fine spacing and 0.6 us after ROWREQB fell. At low currents the crossing of the repeat can move by microseconds from that of the first run, so the window reaches one spacing of the fine corners either way. In `signoff run signoff/tfs_pixel.toml` in the fresh-clone `.ci/run` of commit df7ebef, 11, 8 and 9 of the 13 currents at TT, SS -40 C and FF 85 C took a second run, SS 1 pA and FF 200 pA a third, and every delay counted.
- The spike bench's truncation error factor of 1 stopped handshakes from 1 pA to 20 pA in a trial of this bench ("Timestep too small" at the flags of the AER and the column buffer), so the factor stays at ngspice's 7 and the pacing bounds the step.
- A delay that does not count prints the window and leaves the spike time standing, as in the spike bench. It does not change monotonic.

### Transfer cross-check

The model time at each current is C (VDD - v_trip) / (I + I_dark), with C = c_n_ff. I_dark is the charge C (VDD - v_trip) over the dark run's spike time (design review, R7). When the dark run does not fire in its 10 s, I_dark lies between zero and the charge over 10 s, and the error is taken at the worse end. The project row transfer_model holds the largest error at 0.2. A factor of 2 reads 0.5 or 1, and leaving out the dark current at FF 85 C reads 0.985 at 1 pA (test).

We checked C by hand at TT. The kit's pw2nd diode has cj = 1.340 fF/um2, mj = 0.44 and pb = 0.729 V, so 100 um2 at 1.232 V reverse give 86.7 fF. Its sidewall term is below 0.01 fF. The extraction of commit df7ebef puts 9.8 fF of wiring on N. The remaining 8.1 fF of the 104.5 fF that the AC analysis gives are the gates of M6 and M7, with at most 11.8 fF of oxide (1.42 um2 at 8.3 fF/um2), and the junctions of the drains of M2 and M3. The two sensitivities add up to 1.04, 1.02 and 1.05 at the three corners, close to the 1 that a common shift of both thresholds requires. The spike bench's own 20 mV sweep puts the threshold at 0.6689 V at TT, 4 mV above the sweep bench's 0.2 mV sweep. The dark current at TT, 0.308 pA averaged over the swing, is close to the 0.2 pA at 1.8 V of the architecture's known hazards. With M3 at 0.42/0.15 it read 0.232 pA. The study "Dark current at N" did not run at TT, so we have not split that rise by path.

### Sweep results

From `signoff run signoff/tfs_pixel.toml` in the fresh-clone `.ci/run` of commit df7ebef, bench sweep. Spike times in us.

| Current | TT 27 C | SS -40 C | FF 85 C |
|---|---|---|---|
| 1 pA | 92075 | 133135 | 1706.1 |
| 2 pA | 52402 | 66624 | 1679.7 |
| 5 pA | 22889 | 26677 | 1605.1 |
| 10 pA | 11816 | 13348 | 1494.5 |
| 20 pA | 6009.5 | 6678.6 | 1313.7 |
| 50 pA | 2430.9 | 2674.0 | 964.1 |
| 100 pA | 1220.8 | 1338.0 | 668.2 |
| 200 pA | 612.1 | 669.5 | 414.3 |
| 500 pA | 245.5 | 268.2 | 193.9 |
| 1 nA | 122.9 | 134.2 | 102.8 |
| 2 nA | 61.58 | 67.23 | 53.10 |
| 5 nA | 24.70 | 26.98 | 21.71 |
| 10 nA | 12.39 | 13.54 | 10.96 |

| Figure | TT 27 C | SS -40 C | FF 85 C |
|---|---|---|---|
| monotonic | 1 | 1 | 1 |
| worst_step | 0.569 | 0.502 | 0.985 |
| v_trip_v | 0.6648 | 0.6748 | 0.6450 |
| sensitivity_n, sensitivity_p | 0.745, 0.291 | 0.648, 0.367 | 0.793, 0.258 |
| c_n_ff | 104.5 | 115.0 | 91.8 |
| i_dark_pa | 0.308 (fired at 0.385 s) | below 0.0129 (no spike in 10 s) | 61.2 (fired at 1.73 ms) |
| transfer_error, at | 0.044, 10 nA | 0.047, 10 nA | 0.039, 10 nA |
| tolerance_shift | 0.00092 | 0.00023 | 0.0016 |

At FF 85 C the dark current carries the pixel below 20 pA, and 1 pA and 2 pA differ by 1.6 %. The model errors grow with the current because the inverter's last rise and the request take about 0.5 us, which is 4 % of 12 us at 10 nA. At FF and TT 1.98 V 85 C the sweep is monotonic as well, from 1843.4 us and 2158.8 us at 1 pA to 11.97 us and 13.63 us at 10 nA, with transfer errors of 0.034 and 0.033.

A sweep run took 50 s to 63 s per corner with three corners at once on eight cores (signoff sim of commit 5e1b959, before the paced repeats), and 80 s at FF 85 C to 185 s at TT in the fresh-clone `.ci/run` of commit b9a2d30, one thread each and two at once, most of it in the paced repeats. The architecture allows 60 s.

The event delays of the same run of commit df7ebef are below, in ns, with the attempts and the widest step across the event in ns.

| Current | TT 27 C | SS -40 C | FF 85 C |
|---|---|---|---|
| 1 pA | 33.0 (2, 8.05) | 62.8 (3, 11.66) | 23.2 (2, 1.02) |
| 2 pA | 32.9 (2, 4.31) | 64.1 (2, 5.79) | 23.2 (2, 1.02) |
| 5 pA | 33.6 (2, 2.03) | 65.0 (2, 2.39) | 23.2 (2, 1.05) |
| 10 pA | 33.8 (2, 1.12) | 65.3 (2, 1.25) | 23.2 (2, 1.02) |
| 20 pA | 33.8 (2, 1.02) | 65.4 (2, 1.02) | 23.2 (2, 0.98) |
| 50 pA | 33.8 (2, 1.02) | 65.5 (2, 1.03) | 23.2 (2, 1.02) |
| 100 pA | 33.9 (2, 1.02) | 65.6 (2, 1.05) | 23.2 (2, 1.03) |
| 200 pA | 33.9 (2, 1.02) | 63.5 (1, 14.44) | 23.2 (3, 1.03) |
| 500 pA | 34.1 (2, 1.03) | 66.4 (2, 1.05) | 23.3 (2, 1.02) |
| 1 nA | 34.3 (2, 1.02) | 65.3 (1, 16.27) | 22.5 (1, 3.29) |
| 2 nA | 34.7 (2, 1.03) | 69.1 (1, 11.91) | 22.9 (1, 5.73) |
| 5 nA | 35.7 (1, 4.25) | 92.3 (1, 4.78) | 23.5 (1, 3.88) |
| 10 nA | 40.9 (1, 2.20) | 152.9 (1, 2.47) | 24.9 (1, 2.02) |

- At 100 pA the sweep reads 33.9, 65.6 and 23.2 ns, against 33.74, 65.12 and 23.10 ns of the spike bench in the same run. The two benches step differently across the event, and agree within 0.7 %.
- The delay is flat up to 1 nA and grows at 5 nA and 10 nA, most at SS -40 C. We have not traced that rise.

## Two-row bench

`benches/two_row.sp` measures the project row unfired_pixel_kept, the second review's case S1. Four R/C-extracted pixels sit in two rows and two columns under the row AER rule (Row AER rule). The AER is `two_row_aer` and each column has a `two_row_column_buffer`, both in `benches/aer.cir`.

| Pixel | Row | Column | Role |
|---|---|---|---|
| 1a | 1 | A | fires about 0.1 us after RST falls, and row 1 is served for it |
| 2a | 2 | A | fires 50 ns later and waits for row 1 |
| 1b | 1 | B | fires at a stepped time around the fall of ROWACK1 |
| 2b | 2 | B | stays dark, and must stay powered on |

### Normal operation

- All four pixels start in standby with N discharged, and RST is high from 100 ns to 1.1 us. Pixels 1a and 2a take 1 uA until their X rises, pixel 1b takes 20 uA from the time that the control block sets.
- The AER grants a row only while both ROWACK are below 0.1 VDD and both columns are above 0.9 VDD. ROWACK rises 1 ns after the grant and stays high at least 200 ns. Once both columns are above 0.9 VDD the AER decides to release, and ROWACK falls one release delay later. When both rows request, the row not served last goes first, so a pixel that requests its row again waits behind row 2.
- The column buffer restores a bus 7 ns after it falls below VDD/2, as in the single-row benches, and also about 20 ns after it sags below 0.9 VDD. The single-row benches keep the plain buffer, because with one pixel a column cannot sag alone.
- The deck runs at two release delays, 2 ns and 5 ns, those of the second review's study "Two-row handshake". For each it first runs a reference with pixel 1b lit only at 2.2 us, which gives the fall of ROWACK1 and the time from 1b's light to its X rising. It then aims 1b's X at that fall plus each offset, from -20 ns to +20 ns in nine steps at 2 ns (-20, -4, -3, -2.5, -2, -1, 0, 5 and 20 ns) and in six steps from -6 ns to -3 ns at 5 ns, where the case lies.
- Each step writes its waveforms, and `python -m aralia.two_row` reads them.

| Figure | Meaning |
|---|---|
| unfired_on | 1 when in every step pixel 1b fired within 1 ns of its aim, 1a was recorded once, ROWACK2 rose and fell after ROWACK1 fell, and from the rise of ROWACK2 to the end of the run, at least 0.5 us after ROWACK2 fell, pixel 2b kept PC below 0.1 VDD and VP above 0.9 VDD. 0 on any failed check, with the step named |
| duplicate_events, duplicate_events_2ns, duplicate_events_5ns | events recorded more than once. An event is a column buffer seeing its bus below VDD/2, recorded for the row whose ROWACK rose last |
| offset_<delay>_<step>_ns | the offset that pixel 1b reached |
| pc_dark_max_v, vp_dark_min_v | the highest PC and the lowest VP of pixel 2b after ROWACK2 rose, over all steps |

The bench reads only voltages and times, so it takes abstol 1e-14. With four pixels on one supply at 1e-16, the first 20 ns at SS -40 C took 5,588 time points in a trial of the deck, against 59 at 1e-14. The steps are at most 1 ns, as in the set-up.

### Duplicate events

The rule leaves the late pixel fired and not powered off, and it requests row 1 again after row 2 (Row AER rule). The AER serves it, and where its column had already fallen below VDD/2 as ROWACK1 fell, the same pixel is recorded twice. duplicate_events counts these. No row holds it yet, and the 4x4 tile's AER encoders must drop the second event.

### Two-row results

From `signoff run signoff/tfs_pixel.toml` in the fresh-clone `.ci/run` of commit df7ebef, bench two_row.

| Corner | unfired_on | duplicate_events, 2 ns | duplicate_events, 5 ns | Highest PC of 2b | Lowest VP of 2b | Largest miss of an aim |
|---|---|---|---|---|---|---|
| TT 27 C | 1 | 0 | 1 | 33.8 mV | 1.762 V | 0.15 ns |
| SS -40 C | 1 | 0 | 1 | 32.6 mV | 1.763 V | 0.14 ns |
| FF 85 C | 1 | 0 | 0 | 36.6 mV | 1.764 V | 0.26 ns |
| FF 1.98 V 85 C | 1 | 0 | 0 | 40.2 mV | 1.942 V | 0.09 ns |
| TT 1.98 V 85 C | 1 | 0 | 0 | 39.0 mV | 1.942 V | 0.10 ns |

- unfired_pixel_kept is met at each corner. Pixel 2b's PC rises by at most 41 mV, as ROWACK2 falls, and its VP dips by 38 mV, as pixel 1b powers off on the same supply.
- duplicate_events reads 1 at TT, in the 5 ns step aimed at -4 ns, and 1 at SS -40 C, in the one aimed at -5.5 ns. Pixel 1b's column fell below VDD/2 while ROWACK1 fell, and 1b was served again after row 2. At 2 ns no step left a duplicate at any corner.
- A two-row run took 99 s to 125 s per corner in the fresh-clone `.ci/run` of commit b9a2d30, one thread each and two at once. The architecture's table of benches sets no budget for it. Each of the 17 transients of the deck, a reference and the steps at each release delay, repeats the same reset and the same first handshake.

The study "Two-row rule" runs the same bench with an AER that grants row 2 as soon as row 1's grant clears, without waiting for the columns. In `make -C studies/two_row_rule REVISION=6cb897a`, unfired_on reads 0 at each corner from the 5 ns steps, where pixel 2b's PC rose to 1.87 V, 1.85 V and 1.89 V at TT, SS -40 C and FF 85 C, and no 2 ns step powered it off (design review, E4).

## Fill bench

Bench fill in `signoff/tfs_pixel.toml` runs `python -m aralia.fill build/gds/tfs_pixel.gds`. It reads the built GDS with KLayout's Python module and prints two figures.

| Figure | Meaning |
|---|---|
| pd_open_um2 | photodiode junction that no poly, li1 or metal covers, in um2 |
| fill_factor | pd_open_um2 over the area of the cell's bounding box, row fill_factor |

- The junction is the diffusion (65/20) under the diode marker (81/23). The covers are poly, li1 and met1 to met5.
- The bench adds up the area of every photodiode in the netlist that signoff simulates (`$SIGNOFF_NETLIST`). It prints no figure and fails when the junction of the GDS differs from that area by more than 2 %.
- A missing or unreadable GDS or netlist, a cell without a photodiode, and a photodiode line without one positive area stop the bench with no figure.

### Hand calculation

The photodiode is one n+ diffusion of 10 um x 10 um with its lower left corner at (0.91, 0.91) um. Its single contact sits 0.145 um in from the top and right edges, and only the contact's li1 and met1 lie over the junction. The met1 stub of N leaves the pad upward, off the junction.

| Rectangle | Size (um) | Area over the junction (um2) |
|---|---|---|
| junction | 10 x 10 | 100 |
| met1 pad of the contact, flush with the top right corner | 0.29 x 0.29 | 0.0841 |
| li1 of the contact below the met1 pad (the li1 is 0.17 x 0.33, centred on the contact) | 0.17 x 0.02 | 0.0034 |
| open junction, 100 - 0.0841 - 0.0034 | | 99.9125 |
| cell | 20 x 20 | 400 |

The fill factor by hand is 99.9125 / 400 = 0.249781. The bench read pd_open_um2 = 99.9125 and fill_factor = 0.249781 in `signoff run signoff/tfs_pixel.toml`, and the junction of the GDS matched the extracted diode's 100 um2. `make test` holds the bench's measurement of the Magic-built GDS of both pixels to the same hand figure within 1e-8, and its junction to the schematic's diode area.

## Guard ring check

R/C extraction and LVS do not see the photodiode's guard ring, so the project checks it itself. `make check-guard` runs `python -m aralia.guard` on the built GDS of tfs_pixel and tfs_pixel_gen1, and `.ci/run` calls it after `make all`. For every photodiode (diffusion under the diode marker) the check does three things.

- It looks for p+ tap (tap 65/44 under psdm 94/20) with a hole that holds the whole photodiode. It fails when there is none, as with a gap of one 5 nm grid step in the ring or an n+ ring.
- It measures the narrowest width anywhere in that tap polygon and fails under 0.29 um. That is the width that a row of contacts needs (licon 0.17 um and 0.06 um of diffusion on each side), the same bound at which the guard ring primitive refuses to draw.
- The whole polygon is measured, not only the part between the hole and the outer edge, because a tile merges neighbouring rings into one polygon with shared bars between the photodiodes. A bar of 0.10 um between two diodes in a 0.41 um frame fails both of them (`make test`, guard ring tests).
- It extracts the connectivity from tap through licon, li1, mcon and the metals, names each net by the labels on it, and fails unless the ring is on VSS.

It prints a line for each photodiode and the narrowest ring of all. It exits with 1 when a ring fails, and with 2 on a missing or unreadable GDS or a cell without a photodiode. On the built cells of `.ci/run` both rings are closed, 0.410 um wide and on VSS.

## Hand-over views

Another designer places the pixel from these views, and `doc/tfs_pixel_datasheet.md` is the page to read first.

| View | File | Written by | Checked by |
|---|---|---|---|
| symbol | views/tfs_pixel.sym | `python -m aralia symbol tfs_pixel`, from PORTS and DIRECTIONS of the block | `tests/test_symbol.py` netlists `tests/cases/tfs_pixel_symbol.sch` with xschem, and signoff's rebuilt check against `build/sym/tfs_pixel.sym` |
| LEF abstract | views/tfs_pixel.lef | Magic's `lef write -hide` on the saved layout, through the script of `python -m aralia abstract tfs_pixel` | signoff's lef check, and its rebuilt check against `build/lef/tfs_pixel.lef` |
| behavioural Verilog | views/tfs_pixel.v | by hand | `tests/test_verilog_model.py` runs `tests/cases/tfs_pixel_tb.v` under Icarus |
| datasheet | doc/tfs_pixel_datasheet.md | by hand | every figure names its run |

`make views` copies the built symbol and abstract into views/. signoff's rebuilt check compares both committed copies with the ones `make all` has just built, so a change of the layout or the ports that is not committed with its views fails CI. The fault `stale_lef` moves the COLREQB column of the committed LEF by 0.4 um, and the rebuilt check must fail it.

### Symbol

The pins come in the subcircuit's port order, with the inputs on the left, ROWREQB and COLREQB on the right, VDD on top and VSS below. xschem writes an empty `.subckt` line for a symbol with no schematic of its own, and that line lists the pin names in pin order. The test holds both the instance line of x1 and that `.subckt` line to the ports of the netlist view. Copies of the symbol with a pin left out, a pin renamed, two pins swapped in order and two pins moved on the box are planted by the patches in `tests/cases/symbol/`, and each must fail.

### LEF abstract

Magic's `lef write -hide` takes a pin to be the tile under its port label, and our labels are 0.3 um tags at the left end of their tracks (Extraction). The abstract's script therefore stretches each port label over its whole track in Magic's memory before it writes the LEF. The saved layout and its GDS keep the short tags.

| Pin | LEF direction and use | Geometry |
|---|---|---|
| VDD | INOUT, POWER | met2, 0 to 20 um across |
| VSS | INOUT, GROUND | met2, 0 to 20 um across |
| RST, RSTB, ROWACK, ROWACKB | INPUT, SIGNAL | met2, 0 to 20 um across |
| ROWREQB | OUTPUT TRISTATE, SIGNAL | met2, 0 to 20 um across |
| COLREQB | OUTPUT TRISTATE, SIGNAL | met3, 19.3 um to 19.7 um, 0 to 20 um high |

Open drain has no LEF direction of its own, so the shared request buses are OUTPUT TRISTATE. The rest of the cell is obstruction on nwell, li1, met1, met2 and met3. The abstract's size is 20.000 by 20.000 um, the cell's bounding box, as `make abstracts` at commit df7ebef wrote it.

### Verilog model

`views/tfs_pixel.v` models one frame of the pixel with the TT delays of `signoff run signoff/tfs_pixel.toml` in the fresh-clone `.ci/run` of commit df7ebef.

| Step | Model |
|---|---|
| RST rises | the power gate turns on. A pixel with N low requests its row 66.7 ns later for 16.6 ns (power-off bench, t_reset_request and t_reset_release). |
| RST falls | integration of the real photocurrent `photocurrent_pa`, read at this edge |
| after C dV / (I + I_dark) | ROWREQB falls, while ROWACKB is high (M5) |
| ROWACK rises | ROWREQB is released and COLREQB pulled low (M9, M10) |
| COLREQB low and ROWACKB low | `power_off` (PC) rises 3.764 ns after ROWACK (handshake bench, t_off_ns), and COLREQB is released |
| next RST | the pixel stays off until then |

C, dV and I_dark are the TT sweep figures c_n_ff, swing_v and i_dark_pa. The test reads them with the sweep reader from `tests/cases/sweep_tt_run.txt`, the log of the TT sweep of `signoff run signoff/tfs_pixel.toml` in the fresh-clone `.ci/run` of commit df7ebef without its node tables. The test fails unless the model's parameters equal them to the digits written and its spike times at 1 pA, 100 pA and 10 nA lie within 10 % of the bench's.

The testbench runs three frames, at 1 pA, 100 pA and 10 nA, in the order of the handshake bench. Its row AER answers the first request after RST falls 1 ns later and holds ROWACK for 200 ns, and its column buffer restores COLREQB 7 ns after it falls. It fails on a missing event, an event out of order, a reset request not dropped before RST falls, or a second request within 1 us after ROWACK falls. Four patches in `tests/cases/verilog/` plant a power-off at the spike, a column request that never comes, a reset request held until RST falls and a pixel that never fires, and each must fail.

## Layout faults

| Fault | Planted by | Must fail | In `signoff run signoff/tfs_pixel.toml` |
|---|---|---|---|
| missing_guard_ring | patch: the ring is left out, and a straight p+ tap bar on VSS runs where its top side was | `make check-guard`, with "has no closed p+ tap ring around it" | caught, both cells fail the check |
| cut_implant_spacing | build step: `tests/faults/cut_implant_spacing.py` adds a 0.4 um x 0.8 um NSDM shape 0.30 um to the right of the NSDM of the NMOS row in the built GDS of tfs_pixel | drc | caught, one error of nsdm.1 (NSDM spacing 0.38 um) at (8.675, 12.63) um |

- A layout with no substrate tap at all stops `make layout` on Magic's latch-up rule LU.2 (n-diffusion within 15 um of a p-tap), and a fault whose build stops is no catch. The patch therefore keeps a plain tap bar, which is also the mistake a designer would make.
- Magic grows implants back from diffusion and bridges gaps under 0.38 um when it writes GDS, so the implant fault damages the built GDS, and `[library].layout` points at the GDS (design review, R5).

## Results

| Figure | Value | Run |
|---|---|---|
| width x height | 20 um x 20 um | `signoff run signoff/tfs_pixel.toml` in the fresh-clone `.ci/run` of commit df7ebef, figures pixel_width and pixel_height |
| drc, lvs, pex | pass, pex with 59.0 fF and 131 resistors of wiring | the same run |
| reset_state, power_off_state | 1 at TT, SS -40 C, FF 85 C and FF and TT 1.98 V 85 C | the same run, bench power_off |
| crossing_reset_state | 1 in every one of 40 samples at FF 1.98 V 85 C and at TT 1.98 V 85 C | the same run |
| wire_resistance | 0.324 ohm, on VDD | the same run, bench wiring |
| PC and VP 1 us after ROWACK falls | 1.79998 V and 0.47 uV at TT, 1.79998 V and 0.58 uV at SS -40 C, 1.79998 V and 0.38 uV at FF 85 C | the same run, bench power_off |
| ack_to_gate_off | 3.764 ns at TT, 4.703 ns at SS -40 C, 3.024 ns at FF 85 C, 2.673 ns and 3.241 ns at FF and TT 1.98 V 85 C, state_ok 1 at each | the same run, bench handshake |
| standby_ratio | 6.67 at TT, 12.2 at SS -40 C, 22.2 at FF 85 C, 21.5 and 28.9 at FF and TT 1.98 V 85 C | the same run, bench standby |
| standby_ratio_mismatch | 6.07 to 7.31 over 40 samples at TT | the same run |
| standby_ratio_mismatch_extremes | 12.03 to 12.47 at SS -40 C and 20.31 to 23.76 at FF 85 C, 40 samples each | the same run |
| standby_current (stretch), reference_standby | 0.0693, 0.0152 and 2.863 pA for tfs_pixel, 0.462, 0.186 and 63.44 pA for tfs_pixel_gen1, at TT, SS -40 C and FF 85 C. At FF 1.98 V 85 C, the highest, 2.972 pA and 63.82 pA | the same run |
| standby_tolerance | 0.0365 at SS -40 C, the largest | the same run |
| spike_time_tt, _ss_cold, _ff_hot | 1220.74, 1337.98 and 668.24 us, within the bands of 5 % about the nominals 1219.77, 1336.66 and 667.58 us | the same run, bench spike |
| spike_spread | 0.724 % over 40 samples at TT, 95 % interval 0.593 % to 0.929 % | the same run |
| spike_spread_extremes | 0.651 % at SS -40 C, 1.124 % at FF 85 C | the same run |
| spike_monotonic | 1 at each corner | the same run, bench sweep |
| transfer_model | 0.047 at SS -40 C, the largest | the same run |
| sweep_tolerance | 0.0032 at FF 1.98 V 85 C, the largest | the same run |
| event_delay_ns | 33.74, 65.12 and 23.10 ns at TT, SS -40 C and FF 85 C, each spanning at least four steps | the same run, bench spike |
| event_delay_resolved | 1 at each corner | the same run |
| unfired_pixel_kept | 1 at each corner over nine steps at a 2 ns release delay and six at 5 ns, with pixel 2b's PC at most 40.2 mV | the same run, bench two_row |
| duplicate_events, no row | 1 at TT and 1 at SS -40 C, both at the 5 ns release delay, and 0 elsewhere | the same run |
| event delay at each current of the sweep | every current counts at each corner, 32.9 ns to 40.9 ns at TT, 62.8 ns to 152.9 ns at SS -40 C and 22.5 ns to 24.9 ns at FF 85 C | the same run, bench sweep |
| fill_factor | 0.249781, with 99.9125 um2 of open junction; 0.249781 by hand | the same run, bench fill, and the Fill bench section |
| faults | all 12 caught, keeper_switch_missing among them | the same run, check faults |
| undersized event PMOS | 1314.6 us at TT, 737.2 us at FF 85 C and 1105.2 us at TT against the 5 % bands | `signoff run signoff/tfs_pixel.toml` in the fresh-clone `.ci/run` of commit 50c0412, and the Undersized event PMOS section |
| Pelgrom estimate of the spread | 0.646 %, measured over estimate 1.119 | `make matching` in the fresh-clone `.ci/run` of commit df7ebef |
| dark-current prediction of the spread | 0.674 % at SS -40 C and 0.957 % at FF 85 C, measured over predicted 0.97 and 1.17 | `make dark-current` in the same `.ci/run` |
| guard ring | closed, 0.410 um wide and on VSS around the photodiode of each pixel | `make check-guard` in the same `.ci/run` |
| corner crossings | the pixel holds its state, resets, powers off and is monotonic at each of nine crossings, and standby_tolerance reads 0.192 at SS 1.62 V -40 C | `make -C studies/crossings REVISION=df7ebef`, study "Corner crossings" |

Every row of the specification has its bench, and `signoff/pending` holds no row of the pixel.

## Row AER rule

The second review found that a pixel firing as ROWACK falls can pull its column low after its row is released, and an unfired pixel of the next acknowledged row in that column then sets its PC and powers off. The schematic study "Two-row handshake" (Results) reproduced it at TT with a naive row AER, and the study "Two-row rule" on the R/C extraction (Two-row bench).

The row AER therefore keeps these rules, and every bench that models it follows them. The single-row benches hold one pixel, whose column never sags alone, so their plain column buffer meets the second rule.

- The next ROWACK rises only after the last ROWACK has fallen below 0.1 VDD and every COLREQB is above 0.9 VDD again.
- The column buffer restores any column below 0.9 VDD, not only one it has latched, so that a column that only sagged does not hold the next acknowledge.
- Every ROWACK stays low while RST is high, and a row request made before RST falls is dropped.

The rule leaves the late pixel fired and requesting its row again. Where its column was latched, the same event arrives twice, which the periphery must drop (Two-row bench, Duplicate events). A pixel-level cure (a series device in the set path gated by an inverted X) was noted in the study and not simulated.

### Requests during reset

The later finding H2 is a row request during global reset. RST pulls PC low through the M15 stack, VP comes up through the power gate, and M6 lifts X before M2 has charged N past the inverter threshold. X then falls again as N rises. The power-off bench starts from standby with N at 0 V, the case in which this happens (`signoff run signoff/tfs_pixel.toml` in the fresh-clone `.ci/run` of commit df7ebef, bench power_off, figures t_reset_request, t_reset_release and reset_rowreqb_min_v):

| Corner | ROWREQB below VDD/2 after RST rises | For | Lowest ROWREQB, one pixel on a 20 kohm pull-up | reset_ok |
|---|---|---|---|---|
| TT 27 C | 66.7 ns | 16.6 ns | 0.82 V | 1 |
| SS -40 C | 79.7 ns | 20.6 ns | 0.78 V | 1 |
| FF 85 C | 53.2 ns | 14.6 ns | 0.82 V | 1 |
| FF 1.98 V 85 C | 38.6 ns | 15.3 ns | 0.84 V | 1 |
| TT 1.98 V 85 C | none | | 1.03 V | 1 |

The request is over about 100 ns after RST rises, early in the 1 us reset, and when RST falls the pixel is in its reset state at every corner. We chose the AER rule. The architecture already has the periphery ignore requests during RST, while a pixel that cannot request during reset needs one more device in its request path and a new layout. With ROWACK held low, M13 is off and the request cannot set PC. In an array every pixel of a row that fired in the last frame requests at once, so ROWREQB falls further than with one pixel. We did not simulate that, and the rule drops the request however deep it is.

The spike bench checks the same reset state when RST falls and prints its window as the spike time when it fails. The power-off bench does so with reset_state.
