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

From `make REVISION=df7ebef JOBS=6`, nominal runs on the R/C extraction of the layout with the keeper switch M20. Currents in pA, times as the benches print them.

| Crossing | state_ok | reset_ok | t_off_ns | handshake state_ok | t_spike_us | event_delay_ns | i_gen2_pa | i_gen1_pa | ratio | standby tolerance_shift | sweep monotonic |
|---|---|---|---|---|---|---|---|---|---|---|---|
| fs 1.8 V -40 C | 1 | 1 | 3.958 | 1 | 1352.36 | 56.0 | 0.02276 | 0.1724 | 7.58 | 0.0195 | 1 |
| fs 1.8 V 85 C | 1 | 1 | 4.011 | 1 | 871.80 | 33.3 | 1.396 | 60.99 | 43.70 | 0.0002 | 1 |
| sf 1.8 V -40 C | 1 | 1 | 3.605 | 1 | 1024.27 | 45.1 | 0.02365 | 0.1734 | 7.33 | 0.0282 | 1 |
| sf 1.8 V 85 C | 1 | 1 | 3.563 | 1 | 631.95 | 25.4 | 3.874 | 65.24 | 16.84 | 0.0001 | 1 |
| ff 1.62 V 85 C | 1 | 1 | 3.516 | 1 | 608.74 | 40.9 | 2.808 | 63.27 | 22.53 | 0.0001 | 1 |
| ss 1.62 V -40 C | 1 | 1 | 5.937 | 1 | 1235.45 | 292.2 | 0.002887 | 0.0514 | 17.81 | 0.1923 | 1 |
| ss 1.98 V -40 C | 1 | 1 | 3.903 | 1 | 1451.51 | 26.2 | 0.05651 | 0.5567 | 9.85 | 0.0059 | 1 |
| tt 1.8 V 27 C, resistors high, capacitors low | 1 | 1 | 3.764 | 1 | 1220.74 | 33.7 | 0.06928 | 0.4623 | 6.67 | 0.0032 | 1 |
| tt 1.8 V 27 C, resistors low, capacitors high | 1 | 1 | 3.764 | 1 | 1220.74 | 33.7 | 0.06928 | 0.4623 | 6.67 | 0.0032 | 1 |

- The pixel holds every state check at every crossing. It resets with PC low and VP and N high, fires and powers off within 6 ns of ROWACK rising, holds PC and VP 1 us after ROWACK falls, and stays in standby through 10 ms.
- At fs 1.8 V -40 C the handshake bench's first 1 pA run landed the PC latch in its set state with no acknowledge, in one of its 1 us steps across the firing. Its repeat with a corner every thousandth of a step handshook, and t_off_ns reads 3.958 (tfs_pixel design note, Time steps of the handshake bench). Every other run took one attempt.
- The sweep is monotonic at every crossing, and every current's event delay counts. The event delay at 100 pA runs from 25.4 ns at sf 85 C to 292 ns at ss 1.62 V -40 C, where the inverter runs from a low supply on slow devices.
- standby_ratio stays at 6.67 or more, and ack_to_gate_off at 5.94 ns or less, against the specification's 3 and 20 ns. tfs_pixel_gen1 draws up to 65.2 pA at sf 85 C against reference_standby's 100 pA, and tfs_pixel 3.87 pA there against the 4 pA of the stretch row standby_current.
- hl and lh give the figures of TT to every printed digit, and those of the project's nominal TT runs in the fresh-clone `.ci/run` of commit df7ebef.

Wiring capacitance of the extraction scaled, from the same run's base runs at SS -40 C and FF 85 C, all at 1.8 V.

| Corner | Wiring capacitance | power_off state_ok | power_off reset_ok | spike t_spike_us | spike event_delay_ns |
|---|---|---|---|---|---|
| ss 1.8 V -40 C | x0.8 | 1 | 1 | 1312.48 | 58.1 |
| ss 1.8 V -40 C | x1 | 1 | 1 | 1337.98 | 65.1 |
| ss 1.8 V -40 C | x1.2 | 1 | 1 | 1363.48 | 72.2 |
| ff 1.8 V 85 C | x0.8 | 1 | 1 | 653.14 | 20.8 |
| ff 1.8 V 85 C | x1 | 1 | 1 | 668.24 | 23.1 |
| ff 1.8 V 85 C | x1.2 | 1 | 1 | 683.31 | 25.6 |

- The factor 1 gives back every figure of signoff sim to the last printed digit.
- The spike time moves by -1.91 % and +1.91 % at SS -40 C, and by -2.26 % and +2.26 % at FF 85 C. By hand, 20 % of the 9.76 fF of wiring on N over the capacitance at N, 115.0 fF at SS -40 C and 91.8 fF at FF 85 C (tfs_pixel design note, Sweep results), gives 1.70 % and 2.13 %. The wiring on N's neighbours accounts for the rest. The power-off and reset states hold at both ends.

## Standby tolerance

The standby bench misses the project row standby_tolerance at SS 1.62 V -40 C, where tfs_pixel draws about 3 fA. `make build/tolerance/done` reruns that run folder with other tolerances. The bench's operating point has gmin and abstol at 1e-16 and its rerun at 1e-17. The figures are from the same run of commit df7ebef.

| Attempt | Operating point | Rerun | i_gen2_pa, point | i_gen2_pa, rerun | tolerance_shift |
|---|---|---|---|---|---|
| the bench | 1e-16 | 1e-17 | 0.002887 | 0.002331 | 0.192 |
| lower, both ten times lower | 1e-17 | 1e-18 | 0.002331 | 0.697, fired state | 299 |
| sense, 1 kohm in each supply | 1e-16 | 1e-17 | 0.003677 | 0.002911 | 0.208 |
| sense_lower, both | 1e-17 | 1e-18 | 0.002911 | 0.698, fired state | 1.3e6 |
| sense_abstol, abstol alone ten times lower | 1e-17 | gmin 1e-17, abstol 1e-18 | 0.002911 | 0.002950 | 0.0135 |

- The 0.32 ohm VDD wire of the extraction passes current in steps of about 0.6 fA at 1.62 V, because ngspice resolves a node near that voltage to about 2e-16 V. Across a 1 kohm sense resistor the steps are 2e-19 A. With it the point at 1e-17 reads 2.911 fA, and abstol ten times lower moves tfs_pixel's current by 1.35 % and tfs_pixel_gen1's by 0.14 %.
- gmin at 1e-18 is out of reach. Both reruns at 1e-18 converge only through ngspice's gmin stepping, which leaves the nodesets, and land in the fired state (PC near 0 V, VP at VDD).
- The project's bench keeps the point at 1e-16 and no sense resistor. In the fresh-clone `.ci/run` of commit df7ebef the rerun at 1e-17 did not converge on its nodesets in samples 1 and 28 at SS -40 C (tfs_pixel design note, Standby results), so a point at 1e-17 would void mismatch samples, and the sense resistors alone do not bring the shift under 0.05. The row is judged at the corners of `signoff/tfs_pixel.toml`, where it holds.
- standby_tolerance stays missed at this crossing, with 0.192 and the best figure of 0.0135 at abstol alone (design review, E2).


## Findings

- The pixel works at every crossing, and no row of the specification is missed by the pixel.
- None of these nine crossings is a project corner. FF and TT at 1.98 V 85 C are, with the row crossing_reset_state, because a fired pixel without the keeper switch M20 failed to reset there over mismatch (tfs_pixel design note, Reset of the latch).
- The sweep bench lost its 10 nA point at ss 1.62 V -40 C in `signoff sim` of the same benches at the same crossings on commit 69796ba with this study's `crossings.toml`, because the AER opened at 3 % of the crossing time after the crossing, 402 ns, and ROWREQB fell 432 ns after it. The bench now opens the AER no sooner than 2 us after the crossing (design review, E1). We found this at one crossing, where the outside run found a lost point at two.
- The old sweep printed no event delay, and its second run stepped across the event with corners 1/3000 of the crossing time apart. It now prints the delay at each current, and every one counts at every crossing (design review, E3).
- The handshake bench landed the firing at fs 1.8 V -40 C in the set state with its 1 us steps, and repeats such a run with finer corners.
- standby_tolerance is missed at ss 1.62 V -40 C by the bench, not by the pixel (Standby tolerance, design review E2).
