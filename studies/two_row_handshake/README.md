# Two-row handshake

Review case 1 says that a pixel which fires as ROWACK falls can switch off an unfired pixel in another row. We simulated a 2 x 2 array of the tfs_pixel schematic at TT 27 C with a behavioural row AER and column buffers. With the naive AER the case is real. With the proposed rule (the next ROWACK rises only after the last has fallen and every COLREQB has then been restored) no timing we tried switched the unfired pixel off. The rule does not help the pixel that fired late, which is left fired but not powered off.

## Circuit

`array.cir` holds the array and its periphery. The pixels are the `tfs_pixel` subcircuit of `../standby_prototype/pixels.cir` with the sizes chosen there.

| Pixel | Row | Column | Role |
|---|---|---|---|
| 1a | 1 | A | fires at 1.1 us, row 1 is acknowledged for it |
| 1b | 1 | B | fires at a swept time around the fall of ROWACK1 |
| 2a | 2 | A | fires at 1.1 us, so row 2 is waiting |
| 2b | 2 | B | dark, must stay powered on |

- A 20 uA photocurrent step fires a pixel a few ns later. RST is high for the first 1 us.
- ROWREQB1 and ROWREQB2 have 20 kohm pull-ups and 50 fF. COLREQB_A and COLREQB_B have 200 fF each and a 1 Mohm keeper. All pull-ups sit on the periphery supply.
- Each column buffer sees its bus below 0.9 V and, about 7 ns later, closes a 2 kohm restore switch until the bus is above 1.7 V.
- The row AER is built from B-sources. It latches each decision and then delays it, so that a committed edge is not withdrawn.

| AER step | Condition | Delay |
|---|---|---|
| ROWACK1 rises | ROWREQB1 low | 1 ns |
| ROWACK1 falls | ROWACK1 has seen a column low, and both COLREQB are above 0.9 VDD | 2 ns or 5 ns |
| ROWACK2 rises, naive | ROWREQB2 low, ROWACK1 decided to fall and is below VDD/2 | 1 ns |
| ROWACK2 rises, fixed | as naive, and both COLREQB above 0.9 VDD | 1 ns |
| ROWACK2 falls | as for ROWACK1 | 2 ns or 5 ns |

The model serves row 1 once and row 2 once. A pixel that re-requests row 1 later is left waiting, and we read its ROWREQB at the end of the run.

## Normal operation

The runs in which pixel 1b fires after ROWACK1 has fallen show the plain handshake. Row 1 is acknowledged for pixel 1a, which pulls COLREQB_A low and powers off. The buffer restores COLREQB_A, ROWACK1 falls, and ROWACK2 rises 1.6 ns to 2 ns later with both columns high. Pixel 1b then fires on its own and waits for row 1 with ROWREQB1 low.

## Results

`handshake_naive.sp` and `handshake_fixed.sp` step pixel 1b's photocurrent in 14 steps for each release delay. The first column is the time from 1b's X crossing VDD/2 to ROWACK1 falling through VDD/2, negative when X rises first. When 1b fires before the AER has decided, ROWACK1 waits for column B as well, and the time becomes -14 ns (2 ns delay) or -20 ns (5 ns delay).

AER release delay 2 ns:

| X of 1b to ROWACK1 fall (ns) | 1b off | Naive: COLREQB_B at ROWACK2 (V) | Naive: 2b off | Fixed: ROWACK2 after ROWACK1 fall (ns) | Fixed: COLREQB_B at ROWACK2 (V) | Fixed: 2b off |
|---|---|---|---|---|---|---|
| -13.8 | yes | 1.81 | no | 2.0 | 1.81 | no |
| -4.0 | yes | 0.59 | **yes** | 8.2 | 1.81 | no |
| -3.5 | yes | 0.60 | **yes** | 8.4 | 1.81 | no |
| -3.2 | yes | 0.60 | **yes** | 9.0 | 1.81 | no |
| -2.8 | no | 0.68 | **yes** | 9.3 | 1.80 | no |
| -2.4 | no | 0.91 | **yes** | 329 | 1.62 | no |
| -1.9 | no | 1.11 | no | 279 | 1.62 | no |
| -0.9 | no | 1.51 | no | 105 | 1.62 | no |
| 1.3 to 7.1 | no | 1.80 | no | 1.6 to 2.0 | 1.80 | no |

AER release delay 5 ns:

| X of 1b to ROWACK1 fall (ns) | 1b off | Naive: COLREQB_B at ROWACK2 (V) | Naive: 2b off | Fixed: ROWACK2 after ROWACK1 fall (ns) | Fixed: COLREQB_B at ROWACK2 (V) | Fixed: 2b off |
|---|---|---|---|---|---|---|
| -20.1 | yes | 1.81 | no | 1.6 to 1.8 | 1.81 | no |
| -10.0 to -7.9 | yes | 1.53 to 1.80 | no | 2.0 to 4.1 | 1.79 to 1.81 | no |
| -6.9 | yes | 0.61 | no | 5.0 | 1.81 | no |
| -5.0 | yes | 0.62 | **yes** | 7.0 | 1.80 | no |
| -2.9 | no | 0.65 | **yes** | 9.1 | 1.81 | no |
| -0.9 | no | 1.51 | no | 1.6 | 1.51 | no |
| 1.2 | no | 1.80 | no | 1.6 | 1.80 | no |

- With the naive AER, pixel 2b powers off whenever 1b's X rises between about 4 ns and 2.4 ns before ROWACK1 falls (2 ns delay), or between about 6 ns and 2.9 ns before (5 ns delay).
- The window is wider than the case describes. In its first half 1b does set its own PC, but its column is still low when ROWACK2 rises, because the buffer restores a column about 7 ns after it falls.
- In the second half 1b's PC is not set before ROWACK1 falls, which is the case as described. 1b then stays fired with ROWREQB1 low (0.41 V at the end of the run).
- When X rises less than about 2 ns before the fall, COLREQB_B only sags to 1.1 V to 1.5 V and 2b survives. After the fall M9 is off and the column does not move.
- With the fixed rule 2b stayed on in every run.

## Limits of the fixed rule

- The AER rule closes the case of the unfired pixel, but not that of pixel 1b. When 1b fires in the second half of the window it does not power off and requests row 1 again. If its column also fell below the buffer's threshold (runs at -2.8 ns and -2.9 ns), a real buffer would already have latched (row 1, column B), so the event would arrive twice. Our buffer model latches no address, so this is inferred. That needs a rule in the column buffer or at the pixel.
- A column that only sags (runs between -2.4 ns and -0.9 ns) is never seen by the buffer, so only the 1 Mohm keeper restores it, and ROWACK2 waits 105 ns to 329 ns. A buffer that restores any column below 0.9 VDD, not only one it has latched, removes that wait.
- The rule samples the columns when ROWACK1 crosses VDD/2, but M9 of pixel 1b still conducts while ROWACK1 finishes falling. In the -0.9 ns run with the 5 ns delay, COLREQB_B was above 0.9 VDD at the decision and 1.51 V when ROWACK2 rose. 2b survived, since M14 then has only 0.3 V of gate drive, but the AER should check the columns after ROWACK has fallen below 0.1 VDD.

## Pixel-level option

A device in series with M13/M14 that conducts only in a fired pixel would stop 2b from powering off whatever the AER does. X is the signal that tells a fired pixel, so the series PMOS needs an inverted X (one more inverter). N does not work as the gate, because an unfired pixel near the end of its integration has N just above the threshold (0.665 V), which turns such a PMOS on. We did not simulate this option. The topology is the lead's decision.

## Not run

- Corners other than TT 27 C, and mismatch.
- Column buffer delays other than about 7 ns, and M9/M10 sizes other than 0.42/0.15. A stronger column pull-down or a slower buffer widens the window.
- Re-serving row 1 after row 2, so the duplicate event of pixel 1b is inferred, not simulated.
- The pixel-level option above.

## Reproducing

Run from this folder (ngspice reads `.spiceinit` from the working directory).

```
make -j2          # both decks, logs in build/
make summary      # one "rule ..." line per run
```

Each deck runs alone as `ngspice -b handshake_naive.sp` or `ngspice -b handshake_fixed.sp` and takes about 6 minutes. The tables above come from those two runs.
