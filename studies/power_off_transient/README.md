# Power-off transient

We ran the transient of the power-off bench on the R/C-extracted tfs_pixel under each integration method, four current tolerances and two maximum time steps, at TT 27 C, SS -40 C and FF 85 C. The question was which set-up runs through the power-off edge on the R/C netlist at the tolerances that a sub-pA standby figure needs (later finding H1 of the design review). We ran it on two extractions, because the first R/C extraction of the pixel had milliohm resistors on PC and X.

## Circuit

The circuit is the bench's own, `../../benches/power_off.cir`, unchanged. It starts in standby, resets the pixel from 100 ns to 1.1 us, fires it with 100 nA and runs the row handshake with a closed-loop AER and a column buffer. ROWACK falls near 2.6 us, and the runs end at 4.5 us.

| Extraction | Layout | Resistors | Wiring capacitance | Smallest resistors |
|---|---|---|---|---|
| current | this commit, probe labels at the left end of their tracks | 127 | 57.6 fF | 0.32 ohm (VDD), 0.33 ohm (PC) |
| e1da5d9 | commit e1da5d9, probe labels over the middle of their tracks | 122 | 57.6 fF | 5.3 milliohm (PC), 7.7 milliohm (X) |

Both were extracted by `signoff extract signoff/tfs_pixel.toml` with `parasitics = "rc"`. `make old` rebuilds the e1da5d9 layout from git and extracts it.

## Method

- `settings.cir` runs the transient with trap and with gear, at abstol 1e-12 (with ngspice's default gmin of 1e-12) and at abstol 1e-16, 1e-17 and 1e-18 (with gmin 1e-16), once with a maximum step of 1 ns and once with 10 ns.
- A run is stopped after 20,000 time points. Each line of the log gives how far the run got, PC and VP at its end, and ngspice's Newton iterations and time points.
- At the end of the run the pixel is in standby. M18 holds VP at about 0.2 uV, which is the value every gear run reports, so the distance of VP from that value is the integration error.
- The standby current of each extraction comes from the decks of the study "Standby prototype" (Extracted tfs_pixel), an operating point in the standby state at gmin 1e-16 and abstol 1e-17, repeated at gmin 1e-17 and abstol 1e-18.

## Results

Current extraction. Each cell gives VP at the end of the run and the Newton iterations.

| Step | Method | abstol | TT 27 C | SS -40 C | FF 85 C |
|---|---|---|---|---|---|
| 1 ns | trap | 1e-12 | -5.3 uV, 11,956 | -3.3 uV, 11,924 | 3.8 uV, 12,087 |
| 1 ns | trap | 1e-16 | -7.3 uV, 13,493 | -3.2 uV, 13,301 | 0.92 uV, 13,368 |
| 1 ns | trap | 1e-18 | 3.1 uV, 54,524 | -3.2 uV, 40,020 | -2.7 uV, 16,962 |
| 1 ns | gear | 1e-12 | 0.22 uV, 9,903 | 0.29 uV, 9,957 | 0.19 uV, 9,905 |
| 1 ns | gear | 1e-16 | 0.21 uV, 10,868 | 0.28 uV, 10,411 | 0.19 uV, 10,933 |
| 1 ns | gear | 1e-17 | 0.21 uV, 12,213 | 0.28 uV, 13,118 | 0.19 uV, 17,228 |
| 1 ns | gear | 1e-18 | 0.21 uV, 458,105 | 0.28 uV, 44,120 | 0.19 uV, 33,647 |
| 10 ns | trap | 1e-12 | 78 uV, 2,034 | 1.9 mV, 1,743 | 0.89 mV, 1,919 |
| 10 ns | trap | 1e-16 | -91 uV, 1,938 | -1.1 mV, 1,778 | 0.86 mV, 1,907 |
| 10 ns | trap | 1e-18 | stopped at 2.373 us | -1.2 mV, 3,887 | 0.53 mV, 3,246 |
| 10 ns | gear | 1e-16 | 0.21 uV, 2,103 | 0.28 uV, 1,977 | 0.16 uV, 2,064 |
| 10 ns | gear | 1e-18 | 0.21 uV, 2,847 | 0.28 uV, 4,720 | 0.17 uV, 6,523 |

The rows left out (trap at 1e-17, gear at 10 ns and 1e-12 or 1e-17) read like their neighbours and are in the logs.

- Trapezoidal integration rings on the R/C network, whose wire segments have time constants far below a femtosecond. It leaves VP microvolts off with 1 ns steps and up to 1.9 mV off with 10 ns steps, and PC 0.65 mV above the supply (SS, 10 ns, abstol 1e-12).
- At TT with 10 ns steps and abstol 1e-18, trap stopped with "Timestep too small" at 2.373 us, 5 ns after ROWACK rose, with trouble at node F. That is the kind of stop that the transient kept outside the project saw at the power-off edge.
- Gear ran every setting of both extractions to the end, with VP within 0.06 uV of its settled value.
- abstol 1e-18 is below what double precision resolves in the wire resistors, so Newton takes up to 42 times more iterations (TT, 1 ns) before it accepts a point. With gear and 1 ns steps, abstol 1e-16 and 1e-17 cost 5 % to 74 % more iterations than 1e-12.
- The e1da5d9 extraction gave the same picture. Every run reached the end, trap left VP 1.3 uV to 1.8 mV off, and gear at 1e-18 and 1 ns took 15,817 iterations at TT.

Standby current of the extracted pixel, in pA:

| Corner | current | e1da5d9 | Shift at gmin 1e-17, abstol 1e-18 (current) |
|---|---|---|---|
| TT 27 C | 0.0704 | 0.1296 | 1.1 % |
| SS -40 C | 0.0161 | 0.0755 | 2.1 % |
| FF 85 C | 2.864 | 2.923 | 0.02 % |

- The e1da5d9 figures are 59 fA too high at every corner. A node near 1.8 V is resolved to 2.2e-16 V, so the 5.3 milliohm resistor at PC carries current only in steps of 42 fA, and the operating point settles with that error in the VDD current. Lower tolerances do not move it (0.1291 pA at TT at gmin 1e-17).
- With the labels at the ends of their tracks the figures agree within 4 % with those of the C-only extraction of e1da5d9, which has the same devices and wiring capacitance (0.0705, 0.0167 and 2.86 pA, the first run of the study "Standby prototype", Extracted tfs_pixel). The smallest resistors left, 0.32 ohm on VDD and 0.33 ohm on PC, give steps of 0.7 fA, 4 % of the SS figure.

## Set-up chosen

- `method=gear`, gmin 1e-16 and abstol 1e-16, and a maximum step of 1 ns (`tran 1n`) so that crossings are found to within a nanosecond.
- Input edges of 1 ns, driven through 200 ohm into 100 fF of line.
- Every run of this set-up and of the same set-up at abstol 1e-17 reached the end at all three corners on both extractions.

## Not reproduced

- The stop of the C-only netlist at TT with default options (node N), and the stall of the R/C netlist at FF 85 C with default options. The transient kept outside the project is not available, and ours drives its inputs through 200 ohm with 1 ns edges. With default options, trap and a 1 ns step, our runs reached the end at every corner, with VP up to 5.3 uV off.
- Steps other than 1 ns and 10 ns, and reltol other than 1e-3.

## Reproducing

Run from this folder (ngspice reads `.spiceinit` from the working directory), after `make all` and `signoff extract signoff/tfs_pixel.toml` at the repository root.

```
make -j3          # the current extraction, logs in build/current/
make -j3 old      # the e1da5d9 extraction and its standby currents, logs in build/e1da5d9/
make summary
```

Each corner takes about 100 s.
