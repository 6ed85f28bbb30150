# tfs_pixel_gen1 design note

## Design

tfs_pixel_gen1 is the self-reset reference against which the specification's row standby_ratio measures tfs_pixel. It follows the self-reset pixel of "A novel low power Pulse Width Modulation vision sensor with handshaking read-out strategy" (Section II.A), drawn with the project's primitives and with the sizes of tfs_pixel wherever the two pixels share a device. It has 23 transistors and one photodiode in a 20 um x 20 um cell with the ports of tfs_pixel, in the same order.

- The event inverter M6/M7 runs from VDD. There is no power gate and no VP well.
- The self-reset latch S/SB takes the place of the PC latch. M13/M14 set it when the pixel sees ROWACK and its own column request, and the M15 stack clears it on RST. M16 and the M17 stack keep it, and M21A/M21B with M22 form its inverter. The keeper switch M20 (gate RST) opens M16 while RST is high, as in tfs_pixel (tfs_pixel design note, Reset of the latch).
- The self-reset PMOS M19 (gate SB) holds N at VDD once the latch is set.
- M4B in series with M4 (gate SB) turns the current feedback off while the latch is set, and M12 (gate S) holds X low. With both, the reference cannot stick with N near 0.1 V and the feedback drawing microamps (design review, R3).

## Sizes

W/L in um. Every device of the same role as in tfs_pixel has its size, as `test_shared_devices_have_the_sizes_of_tfs_pixel` checks.

| Device | W/L | Same as in tfs_pixel |
|---|---|---|
| M21A, M21B | 0.6/3.5 | M1A, M1B |
| M22 | 0.42/0.15 | M18 |
| M2 | 0.42/1, body VDD | M2 |
| M19 | 0.42/2 | |
| M3 | 0.42/1 | M3 |
| M4 | 0.42/0.15 | M4 |
| M4B | 0.42/3 | keeper length |
| M6 | 1/1, body VDD | M6 |
| M7 | 0.42/1 | M7 |
| M5, M9, M10, M11, M12 | 0.42/0.15 | the same |
| M13, M14 | 1.5/0.15 | the same |
| M15A, M15B, M17A, M17B | 0.42/3 | the same |
| M16 | 0.42/2 | M16 |
| M20 | 0.42/0.15 | M20 |
| D1 | 10 um x 10 um | D1 |

The long channels of M19 and M4B, and the stacks, keep the reference from leaking more than a careful design would. The schematic study "Standby prototype" (Chosen sizes) explains each.

## Floorplan

The cell is drawn by the layout step of tfs_pixel with a different set of strips.

- The photodiode and its ring take the lower left corner, as in tfs_pixel.
- The NMOS row above the ring holds three strips: M3/M4, M5/M11, and M9, M10, M7, M12, M22.
- All PMOS devices share one n-well at VDD under the VDD rail. M2 and M19 share N's diffusion.
- The M21 stack, the M15 and M17 stacks and M4B sit beside the photodiode.
- The probes N, X, S and SB are labelled at the left end of their met2 tracks.

## Results

| Figure | Value | Run |
|---|---|---|
| width x height | 20 um x 20 um | `signoff run signoff/tfs_pixel.toml` in the fresh-clone `.ci/run` of commit df7ebef, figure tfs_pixel_gen1.area_um2 |
| drc, lvs | pass | the same run |
| wiring | 64.0 fF, 142 resistors, the smallest 0.225 ohm on VDD | pex of the same run, and `python -m aralia.wiring build/signoff/tfs_pixel/netlists/tfs_pixel_gen1.spice` after it |

The standby figures of both pixels are in the tfs_pixel design note (Standby bench). The project row wire_resistance holds tfs_pixel alone. At 1.8 V the reference's 0.225 ohm passes current in steps of about 1 fA, half a percent of its 0.186 pA at SS -40 C in the same run.
