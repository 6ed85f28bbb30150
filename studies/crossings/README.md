# Corner crossings

We run the pixel's benches once, nominal, on the R/C extraction at the corner crossings that the specification's ranges allow, outside CI. The specification judges its rows at TT 27 C, SS -40 C and FF 85 C, all at 1.8 V, and the architecture gives 1.62 V to 1.98 V as the supply range of the crossings.

## Method

`crossings.toml` includes the project's configuration and adds nine corners.

| Corner | Process | VDD | Temperature | Passives |
|---|---|---|---|---|
| fs_cold, fs_hot | fs | 1.8 V | -40 C, 85 C | typical |
| sf_cold, sf_hot | sf | 1.8 V | -40 C, 85 C | typical |
| ff_low_hot | ff | 1.62 V | 85 C | typical |
| ss_low_cold | ss | 1.62 V | -40 C | typical |
| ss_high_cold | ss | 1.98 V | -40 C | typical |
| hl | tt | 1.8 V | 27 C | resistors high, capacitors low |
| lh | tt | 1.8 V | 27 C | resistors low, capacitors high |

- `make REVISION=<commit> JOBS=4` copies the project at that commit, builds it, and runs `signoff sim studies/crossings/crossings.toml power_off handshake spike standby sweep` at the nine corners with no samples. signoff's own verdict is not taken, because the spike_time rows and the others are judged at every corner given.
- hl and lh select the kit's resistor and capacitor models. tfs_pixel has no kit resistor or capacitor, so they change nothing for the pixel, and their figures equal those of TT to every printed digit.
- Passives against transistors are taken instead as the extracted wiring capacitance scaled by 0.8 and by 1.2. `passives.py` copies a run folder of the power_off and spike benches at SS -40 C and FF 85 C, scales every capacitor of the extracted cells, reruns ngspice with signoff's start-up file and runs the bench's own post script. The factor 1 reruns the folder unchanged and must give back the figures of signoff sim.
- `table.py` writes `build/table.md` from each run's post.log, and fails on a missing run or figure.
- `tolerance.sh` reruns the standby bench at SS 1.62 V -40 C with other tolerances (Standby tolerance).

## Results

From `make REVISION=b9a2d30 JOBS=6`, nominal runs on the R/C extraction. Currents in pA, times as the benches print them.

| Crossing | state_ok | reset_ok | t_off_ns | handshake state_ok | t_spike_us | event_delay_ns | i_gen2_pa | i_gen1_pa | ratio | standby tolerance_shift | sweep monotonic |
|---|---|---|---|---|---|---|---|---|---|---|---|
| fs 1.8 V -40 C | 1 | 1 | 3.957 | 1 | 1351.45 | 54.1 | 0.02454 | 0.1706 | 6.95 | 0.0136 | 1 |
| fs 1.8 V 85 C | 1 | 1 | 4.004 | 1 | 871.39 | 32.7 | 1.398 | 60.99 | 43.64 | 0.0001 | 1 |
| sf 1.8 V -40 C | 1 | 1 | 3.598 | 1 | 1023.18 | 44.4 | 0.02509 | 0.1718 | 6.85 | 0.0221 | 1 |
| sf 1.8 V 85 C | 1 | 1 | 3.551 | 1 | 631.35 | 24.9 | 3.876 | 65.24 | 16.83 | 0.0001 | 1 |
| ff 1.62 V 85 C | 1 | 1 | 3.511 | 1 | 608.26 | 39.9 | 2.809 | 63.27 | 22.52 | 0.0000 | 1 |
| ss 1.62 V -40 C | 1 | 1 | 5.941 | 1 | 1234.50 | 287.2 | 0.003886 | 0.04963 | 12.77 | 0.1143 | 1 |
| ss 1.98 V -40 C | 1 | 1 | 3.896 | 1 | 1450.54 | 25.7 | 0.05862 | 0.5544 | 9.46 | 0.0095 | 1 |
| tt 1.8 V 27 C, resistors high, capacitors low | 1 | 1 | 3.757 | 1 | 1220.02 | 33.0 | 0.07072 | 0.4614 | 6.52 | 0.0078 | 1 |
| tt 1.8 V 27 C, resistors low, capacitors high | 1 | 1 | 3.757 | 1 | 1220.02 | 33.0 | 0.07072 | 0.4614 | 6.52 | 0.0078 | 1 |

- The pixel holds every state check at every crossing. It resets with PC low and VP and N high, fires and powers off within 6 ns of ROWACK rising, holds PC and VP 1 us after ROWACK falls, and stays in standby through 10 ms.
- The sweep is monotonic at every crossing, and every current's event delay counts. The event delay at 100 pA runs from 24.9 ns at sf 85 C to 287 ns at ss 1.62 V -40 C, where the inverter runs from a low supply on slow devices.
- standby_ratio stays at 6.52 or more, and ack_to_gate_off at 5.94 ns or less, against the specification's 3 and 20 ns. tfs_pixel_gen1 draws up to 65.2 pA at sf 85 C against reference_standby's 100 pA, and tfs_pixel 3.88 pA there against the 4 pA of the stretch row standby_current.
- hl and lh give the figures of TT to every printed digit, and those of the project's nominal TT runs (tfs_pixel design note, Spike results and Standby results).

Wiring capacitance of the extraction scaled, from the same run's base runs at SS -40 C and FF 85 C, all at 1.8 V.

| Corner | Wiring capacitance | power_off state_ok | power_off reset_ok | spike t_spike_us | spike event_delay_ns |
|---|---|---|---|---|---|
| ss 1.8 V -40 C | x0.8 | 1 | 1 | 1311.71 | 57.1 |
| ss 1.8 V -40 C | x1 | 1 | 1 | 1337.02 | 64.0 |
| ss 1.8 V -40 C | x1.2 | 1 | 1 | 1362.31 | 70.8 |
| ff 1.8 V 85 C | x0.8 | 1 | 1 | 652.79 | 20.4 |
| ff 1.8 V 85 C | x1 | 1 | 1 | 667.70 | 22.8 |
| ff 1.8 V 85 C | x1.2 | 1 | 1 | 682.65 | 25.1 |

- The factor 1 gives back every figure of signoff sim to the last printed digit.
- The spike time moves by -1.89 % and +1.89 % at SS -40 C, and by -2.23 % and +2.24 % at FF 85 C. By hand, 20 % of the 9.49 fF of wiring on N over the capacitance at N, 114.7 fF at SS -40 C and 91.6 fF at FF 85 C (tfs_pixel design note, Sweep results), gives 1.65 % and 2.07 %. The wiring on N's neighbours accounts for the rest. The power-off and reset states hold at both ends.

## Standby tolerance

The standby bench missed the project row standby_tolerance at SS 1.62 V -40 C, where tfs_pixel draws about 4 fA. `make build/tolerance/done` reruns that run folder with other tolerances. The bench's operating point has gmin and abstol at 1e-16 and its rerun at 1e-17.

| Attempt | Operating point | Rerun | i_gen2_pa, point | i_gen2_pa, rerun | tolerance_shift |
|---|---|---|---|---|---|
| the bench | 1e-16 | 1e-17 | 0.003886 | 0.003442 | 0.114 |
| lower, both ten times lower | 1e-17 | 1e-18 | 0.003442 | 0.700, fired state | 203 |
| sense, 1 kohm in each supply | 1e-16 | 1e-17 | 0.005099 | 0.004440 | 0.129 |
| sense_lower, both | 1e-17 | 1e-18 | 0.004440 | 20378, fired state | 4.6e6 |
| sense_abstol, abstol alone ten times lower | 1e-17 | gmin 1e-17, abstol 1e-18 | 0.004440 | 0.004443 | 0.0038 |

- The 0.32 ohm VDD wire of the extraction passes current in steps of about 0.6 fA at 1.62 V, because ngspice resolves a node near that voltage to about 2e-16 V. Across a 1 kohm sense resistor the steps are 2e-19 A. With it the point at 1e-17 reads 4.440 fA, and abstol ten times lower moves tfs_pixel's current by 0.07 % and tfs_pixel_gen1's by 0.38 %.
- gmin at 1e-18 is out of reach. Both reruns at 1e-18 converge only through ngspice's gmin stepping, which leaves the nodesets, and land in the fired state (PC near 0 V, VP at VDD).
- The project's bench keeps the point at 1e-16 and no sense resistor. In the project's run of commit 5e1b959 the rerun at 1e-17 did not converge on its nodesets in samples 28 and 32 at SS -40 C (tfs_pixel design note, Standby results), so a point at 1e-17 would void mismatch samples, and the sense resistors alone do not bring the shift under 0.05. The row is judged at the three corners of the specification, where it holds.
- standby_tolerance stays missed at this crossing, with 0.114 and the best figure of 0.0038 at abstol alone (design review, E2).


## Findings

- The pixel works at every crossing, and no row of the specification is missed by the pixel. No crossing becomes a project corner or a row, and `unbuilt/tfs_pixel:crossings` leaves `signoff/pending`.
- The sweep bench lost its 10 nA point at ss 1.62 V -40 C in `signoff sim` of the same benches at the same crossings on commit 69796ba with this study's `crossings.toml`, because the AER opened at 3 % of the crossing time after the crossing, 402 ns, and ROWREQB fell 432 ns after it. The bench now opens the AER no sooner than 2 us after the crossing (design review, E1). We found this at one crossing, where the outside run found a lost point at two.
- The old sweep printed no event delay, and its second run stepped across the event with corners 1/3000 of the crossing time apart. It now prints the delay at each current, and every one counts at every crossing (design review, E3).
- standby_tolerance is missed at ss 1.62 V -40 C by the bench, not by the pixel (Standby tolerance, design review E2).
