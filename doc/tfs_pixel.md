# tfs_pixel design note

## Design

tfs_pixel is the self power-off time-to-first-spike pixel of "A Second Generation Time-to-First-Spike Pixel with Asynchronous Self Power-off" (Section II), with the static PC latch, the stacked power gate and the VP n-well of the project's architecture. It has 20 transistors and one photodiode in a 20 um x 20 um cell that tiles by abutment.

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

## Sizes

W/L in um. The long channels come from the schematic study "Standby prototype" (Chosen sizes), which answers the second review's case that a short event PMOS flatters the standby ratio.

| Device | W/L | Device | W/L |
|---|---|---|---|
| M1A, M1B | 0.6/3.5 | M9, M10, M11, M12 | 0.42/0.15 |
| M2 | 0.42/1 | M13, M14 | 1.5/0.15 |
| M3, M4, M5 | 0.42/0.15 | M15A, M15B | 0.42/3 |
| M6 | 1/1 | M16 | 0.42/2 |
| M7 | 0.42/1 | M17A, M17B | 0.42/3 |
| M18 | 0.42/0.15 | D1 | 10 um x 10 um |

The kit's pfet_01v8 GIDL follows the fit of each model bin, so the power gate sits at 0.6/3.5, away from the edges of its bin. A change of W or L there must be rerun through the study before layout.

## Floorplan

- The photodiode takes the lower left corner, one n+ diffusion of 10 um x 10 um in a closed p+ ring tied to VSS. Its one contact sits at the top right corner, and its met1 stub leaves straight up.
- The NMOS row sits above the ring, the PMOS row under the VDD rail, with the VDD n-well on the left and the VP n-well (M2 and M6) on the right.
- The power gate and the M15 and M17 stacks are too long for the rows. They sit beside the photodiode, each a single strip with its gates joined in poly.
- Every pin is joined to one met2 track per net. NMOS pins and the stacks beside the photodiode climb on met1, PMOS pins drop on met3, so the two rows never compete for a column.

## Results

| Figure | Value | Run |
|---|---|---|
| width x height | 20 um x 20 um | `signoff run signoff/tfs_pixel.toml`, figures pixel_width and pixel_height |
| drc, lvs, pex | pass | the same run |
| standby current, extracted, in its standby state | 0.0705 pA at TT, 0.0167 pA at SS -40 C, 2.86 pA at FF 85 C | `make extracted` in the study "Standby prototype" |

The benches of the specification are not built yet. Their rows stand in `signoff/pending`.

## Row AER rule

The second review found that a pixel firing as ROWACK falls can pull its column low after its row is released, and an unfired pixel of the next acknowledged row in that column then sets its PC and powers off. The schematic study "Two-row handshake" (Results) reproduced it at TT with a naive row AER.

The row AER therefore keeps this rule, and every bench that models it follows it:

- The next ROWACK rises only after the last ROWACK has fallen below 0.1 VDD and every COLREQB is above 0.9 VDD again.
- The column buffer restores any column below 0.9 VDD, not only one it has latched, so that a column that only sagged does not hold the next acknowledge.

The rule leaves the late pixel fired and requesting its row again. Where its column was latched, the same event arrives twice, which the periphery must drop. A pixel-level cure (a series device in the set path gated by an inverted X) was noted in the study and not simulated.
