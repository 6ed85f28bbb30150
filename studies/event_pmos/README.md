# Event PMOS sizes

We ran the pixel's benches on four sizes of M6, the event PMOS of tfs_pixel, to see which sizes the spike_time rows catch and whether the benches run through each size (design review, H4 and the bench cases B1 and B2). The self-reset reference keeps its own M6 at 1/1 in every variant.

| Variant | M6 W/L (um) | Patch |
|---|---|---|
| drawn | 1/1 | none |
| narrow | 0.42/1 | `narrow.patch`, a size a designer might try |
| undersized | 0.42/4.2 | `tests/faults/undersized_event_pmos.patch`, the fault |
| minimum | 0.42/0.15 | `tests/faults/minimum_event_pmos.patch`, the fault |

## Method

- Each variant runs on its own copy of the project, taken with `git archive` at `REVISION` (HEAD unless set) and patched. The copy builds its layout and netlists with `make all` and shares the project's `build/venv`.
- `make all` runs `signoff sim signoff/tfs_pixel.toml spike sweep standby power_off handshake --corner tt,ss_cold,ff_hot --samples 0` in each copy. Each spike_time row is judged at every corner of such a run, so the table of a copy shows it missed at the other two corners. We read each row at its own corner.
- `make mismatch` runs the standby bench over 40 mismatch samples at TT in each copy.
- `make before` runs the sweep bench at TT on the layout of commit def3825 with the narrow patch and that commit's sweep bench, whose VSS was an ideal voltage source.
- `make checks` runs `signoff run signoff/tfs_pixel.toml --only drc,lvs` in each copy, and `make summary` prints every table.
- signoff's verdicts are not taken, because a missed row is what the study looks for. A run that leaves no table fails.

## Results

From the targets all, mismatch, before and checks, run on copies of commit d5c0d7c.

Spike time at 100 pA, and its move against the drawn M6. The bands are the 5 % of the project rows.

| Variant | TT 27 C | SS -40 C | FF 85 C | Rows missed at their corner |
|---|---|---|---|---|
| drawn | 1219.77 us | 1336.66 us | 667.58 us | |
| narrow | 1213.44 us (-0.52 %) | 1323.38 us (-0.99 %) | 664.42 us (-0.47 %) | none |
| undersized | 1314.61 us (+7.77 %) | 1401.35 us (+4.84 %) | 737.23 us (+10.43 %) | spike_time_tt, spike_time_ff_hot |
| minimum | 1105.21 us (-9.39 %) | 1220.96 us (-8.66 %) | 586.99 us (-12.07 %) | all three spike_time rows |

The other rows, each the worst of the three corners.

| Variant | standby_ratio | ack_to_gate_off | power_off_state, reset_state | spike_monotonic | transfer_model | standby_ratio_mismatch, 40 samples at TT | DRC, LVS |
|---|---|---|---|---|---|---|---|
| drawn | 6.52 | 4.697 ns | 1, 1 | 1 | 0.049 | 5.79 (sample 32) | clean |
| narrow | 6.51 | 4.703 ns | 1, 1 | 1 | 0.047 | 5.85 (sample 32) | clean |
| minimum | 6.52 | 4.683 ns | 1, 1 | 1 | 0.039 | 5.93 (sample 32) | clean |
| undersized | stopped at SS -40 C | 4.720 ns | stopped at SS -40 C | 1 | 0.060 | 6 of 40 samples stopped | clean |

- Every bench runs through the narrow and the minimum M6 at every corner, and every row other than the spike_time rows is met.
- With the undersized M6 the standby and power-off benches stop at SS -40 C, 2.621 us into the run, at the pixel's power-off edge ("Timestep too small", trouble with node f). At TT samples 5, 6, 13, 21, 34 and 36 of the standby bench stop the same way between 2.495 us and 2.700 us. The spike bench, which the spike_time faults run, is not affected.
- `make before` stops at 8.207 us in the 1 pA rerun at abstol 1e-17, with trouble at node vss#branch, and spike_monotonic, transfer_model and sweep_tolerance are not measured. The same copy with the sweep bench of this commit meets all three (0.0446 and 0.0019 for the last two).

## Undersized M6 at the power-off edge

In standby sample 5 at TT the larger gate of M6 couples the fall of VP into N and drives N to -0.101 V, where the drawn M6 takes it to -0.031 V. Sample 5 runs with gmin or abstol raised to 1e-12 and stops with both at 1e-16 or at 1e-15. These runs used signoff's ngspice set-up.

- No solver option ran all six samples. Tried: itl4 up to 100, pivrel, pivtol, vntol, trtol, reltol, cshunt, chgtol, maxord 1 and 3, trapezoidal integration, a 10 ps first step, a 1 ns largest step, and moving the step pacer's corners. chgtol 1e-16 and maxord 1 ran sample 5 but not the others.
- The same six samples run with M6 at 1/1, and any change that moves the edge in time (a femtofarad on N, slower acknowledge edges) runs some samples and stops others. We did not find the element whose Newton iterate fails.
- Running the flash and handshake at looser tolerances and the dark at 1e-16 would need the transient stopped and resumed. In sample 5 a resumed run stopped at 5.013 us even with no option changed, so we did not take that route.

The case stays open. Its figure is the six stopped samples of 40 at TT, and the stopped nominal runs of the standby and power-off benches at SS -40 C.
