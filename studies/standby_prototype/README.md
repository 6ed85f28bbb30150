# Standby prototype

We built schematic models of tfs_pixel and of its self-reset reference tfs_pixel_gen1 and measured the standby current of each at TT 27 C, SS -40 C and FF 85 C, all at 1.8 V. The question was whether the standby ratio only passed at TT because the reference had a leaky event inverter (M6 at 1/0.15 leaks about 0.32 nA at TT). It did. With M6 at 1/1 in both pixels and the plan's 0.84/0.5 power gate, the ratio falls to 1.75 at TT and 1.41 at SS -40 C, even with the NMOS stacks at L = 5. With a 0.6/3.5 power gate and NMOS stacks at L = 3 the ratio is 6.2 at TT, 12.3 at SS -40 C and 15.9 at FF 85 C.

## Circuit

Both pixels are in `pixels.cir`, drawn from the device table in architecture.md. Their sizes are global parameters, so that the sweep decks can change them with `alterparam`.

tfs_pixel follows the table. M1A/M1B and M17A/M17B are stacked, and so are M15A/M15B. M2 and M6 sit in the n-well at VP, and M18 pulls VP to ground once PC is high.

tfs_pixel_gen1 has the same photodiode, event generator and request devices. Its differences are these.

- The event inverter M6/M7 runs from VDD, and M6's body is at VDD.
- A self-reset latch S/SB replaces the PC latch. It is the same circuit with the same sizes. M13/M14 set it, M15A/M15B clear it on RST, M16 and M17A/M17B keep it, and M21A/M21B with M22 form its inverter. M21A/M21B are the same stack as the power gate, but they drive only SB.
- The long-channel self-reset PMOS M19 (gate SB) holds N at VDD once the latch is set.
- The global reset PMOS M2 (gate RSTB) charges N from VDD at the start of a frame. In standby N is at VDD on both sides of M2, so it carries no current.
- M4B, in series with M4 and gated by SB, turns the current feedback off while the latch is set.
- M12 (gate S) holds X low in standby.

The reference uses the same long channels and stacks as gen2 wherever a device of the same role leaks. M4B gets the keeper length.

The photodiode is the kit's diode_pw2nd_05v5 with `area=100 pj=40`. Under the kit's `scale=1e-6` these are um2 and um. At 1.8 V it gives 0.199 pA at TT and 42.6 pA at FF 85 C, which matches the hazard table. The kit's diode takes its perimeter as `perim`, not `pj`, so this diode kept a perimeter of 1 um. With the drawn 40 um it gives 58.2 pA at FF 85 C (study "Standby contributors", Results), so the FF 85 C figures of gen1 below are low by about 15 pA.

Every device has 0.29 um long drain and source diffusions. At zero area BSIM4 sets a fixed 10 fA saturation current on every junction, which dominated the SS -40 C figures until we gave the diffusions an area.

## Chosen sizes

W/L in um.

| Device | tfs_pixel | tfs_pixel_gen1 | Note |
|---|---|---|---|
| D1 | 100 um2, 40 um | same | photodiode |
| M1A, M1B | 0.6/3.5 | | power gate, stacked, body VDD |
| M21A, M21B | | 0.6/3.5 | latch inverter PMOS, stacked, body VDD |
| M18 | 0.42/0.15 | | VP pull-down |
| M22 | | 0.42/0.15 | latch inverter NMOS |
| M2 | 0.42/1, body VP | 0.42/1, body VDD | global reset |
| M19 | | 0.42/2 | self-reset PMOS |
| M3, M4 | 0.42/0.15 | 0.42/0.15 | current feedback |
| M4B | | 0.42/3 | feedback enable, gate SB |
| M6 | 1/1, body VP | 1/1, body VDD | event inverter PMOS |
| M7 | 0.42/1 | 0.42/1 | event inverter NMOS |
| M5, M9, M10, M11, M12 | 0.42/0.15 | 0.42/0.15 | requests and X pull-down |
| M13, M14 | 1.5/0.15 | 1.5/0.15 | latch set pair |
| M15A, M15B | 0.42/3 | 0.42/3 | latch clear, stacked |
| M16 | 0.42/2 | 0.42/2 | PMOS keeper |
| M17A, M17B | 0.42/3 | 0.42/3 | NMOS keeper, stacked |

The long devices add 19 um of channel length to each pixel (M1A/M1B 7 um, M15A/M15B and M17A/M17B 6 um each). Each is a single strip 0.42 um to 0.6 um wide, so the band must fold them, but their area is small against the 270 um2 the band has.

## Method

- `standby_circuit.cir` ties both pixels to their own 1.8 V source. RST is low, RSTB and ROWACKB are high, ROWACK is low, and ROWREQB and COLREQB are pulled up through 100 kohm from a separate periphery supply.
- The latches are bistable, so `.nodeset` picks the standby branch (gen2 PC high and VP, N, X low, gen1 S and N high and X low). We then take a DC operating point. `standby_measure.cir` prints every internal node and a state flag, and the ratio is printed as 0 when the state is wrong.
- Inside the subcircuits every source and body on VDD, and every source on VSS, passes through its own 0 V source. Source current is subthreshold leakage, and body current is GIDL plus junction leakage.
- The deck runs the operating point again with gmin and abstol ten times lower and prints the relative shift.
- The operating point needs `itl1=20000`. With the default iteration limit ngspice falls back to gmin stepping, which ignores the nodesets and lands gen1's latch in its metastable point (S at 0.63 V, 0.5 uA).
- At SS -40 C the operating point does not converge at gmin 1e-18, so that corner runs at 1e-16 with the check at 1e-17. At 1 V, 1e-16 S carries 0.1 fA, 160 times less than the smallest figure (16 fA). At 1e-17 the SS ratio reads 12.7.

## Results

| Corner | i_gen2_pa | i_gen1_pa | Ratio | Main contributors | Command |
|---|---|---|---|---|---|
| TT 27 C | 0.0706 | 0.436 | 6.18 | gen2: GIDL of M1B 0.024, M15 stack 0.023, M17 stack 0.023. gen1: photodiode dark current 0.199, GIDL of M6 0.147, M15 and M17 stacks 0.046, GIDL of M21B 0.024, M3/M4/M4B stack 0.019 | `ngspice -b standby_tt.sp` |
| SS -40 C | 0.0166 | 0.204 | 12.3 | gen2: GIDL of M1B 0.016. gen1: GIDL of M6 0.187, GIDL of M21B 0.016 | `ngspice -b standby_ss.sp` |
| FF 85 C | 3.07 | 48.6 | 15.9 | gen2: M15 and M17 stacks 1.36 each, M1B body 0.35 (mostly junction). gen1: photodiode 42.6, M3/M4/M4B stack 2.46, M15 and M17 stacks 2.71, M6 0.54, M21B 0.35 | `ngspice -b standby_ff.sp` |

Currents are in pA. The contributors are the `gen2.from_vdd.*`, `gen1.from_vdd.*` and `*.to_vss.*` lines of the same logs. M5 and M10 also leak (11.7 pA and 1.6 pA at FF 85 C), but that current comes from the ROWREQB and COLREQB pull-ups on the periphery supply and is not in either figure.

| Check | Figure | Command |
|---|---|---|
| gmin and abstol ten times lower | shift of 0.007 % (gen2) and 0.02 % (gen1) at TT, 4.4 % and 0.7 % at SS -40 C, 0.003 % and 0.0002 % at FF 85 C | the same three runs |
| 40 mismatch samples, TT 27 C, seeds 1 to 40 | every sample in its standby state, ratio from 5.54 to 6.75, mean 6.14 | `ngspice -b mismatch_tt.sp` |

So every corner clears 3, and the worst nominal corner (TT) clears 6. Mismatch takes the worst TT sample to 5.5, which still clears the mismatch row's limit of 3. With the NMOS stacks at L = 5 instead of 3, the TT ratio would be 7.6 (sweep below).

## Sizing sweep

`sweep_tt.sp`, `sweep_ss.sp` and `sweep_ff.sp` change one group at a time around the chosen point. These runs use gmin 1e-16. The gate rows keep the NMOS stacks at L = 5, and "stacks" is the common length of M15A/M15B, M17A/M17B and gen1's M4B.

| M6 | Power gate | Stacks | TT | SS -40 C | FF 85 C |
|---|---|---|---|---|---|
| 1/0.15 | 0.84/0.5 | M15 0.5, M17 1, M4B 1 | 588 | 3.09 | 7,158 |
| 1/0.15 | 0.6/3.5 | 5 | 5,747 | 58.6 | 17,257 |
| 1/0.5 | 0.6/3.5 | 5 | 14.9 | 36.1 | 21.1 |
| 1/1 | 0.84/0.5 | 5 | 1.75 | 1.41 | 17.4 |
| 1/1 | 0.6/2 | 5 | 2.12 | 1.61 | 19.0 |
| 1/1 | 0.6/3 | 5 | 5.77 | 6.50 | 20.7 |
| 1/1 | 0.6/3.5 | 1 | 4.38 | 12.2 | 11.3 |
| 1/1 | 0.6/3.5 | 2 | 4.83 | 12.2 | 11.8 |
| 1/1 | 0.6/3.5 | 3 (chosen) | 6.15 | 12.3 | 15.9 |
| 1/1 | 0.6/3.5 | 5 | 7.56 | 12.3 | 20.9 |
| 1/1 | 0.6/3.5 | 8 | 8.56 | 12.3 | 25.3 |

- The first row is the plan's prototype. We get 588, 3.09 and 7,158 where architecture.md quotes 550, 4.5 and 9,400. The SS figure differs because we gave the diffusions an area.
- With M6 at 1/0.15, gen1 draws 318 pA at TT and 39 nA at FF 85 C through M6 alone, which is the flattery the case describes.
- M6 at 1/0.5 also flatters the ratio, through GIDL. In the kit's model M6 at 1/0.5 has 0.56 pA of GIDL at SS -40 C and 1/1 has 0.19 pA. We chose 1/1 because it gives the reference the least standby current of the three lengths.
- The power gate length decides SS -40 C, and the NMOS stack length decides TT and FF 85 C.

## Hazard: the kit's GIDL depends on the model bin

The pfet_01v8 GIDL is not smooth in W and L. It follows each bin's fit, and neighbouring sizes differ by up to two orders of magnitude. `device_leakage_{tt,ss,ff}.sp` prints the source and body current of single devices with 1.8 V from gate to drain. Some figures at SS -40 C (body current, pA):

| W/L | 0.15 | 0.5 | 1 | 2 | 3 | 3.5 | 5 |
|---|---|---|---|---|---|---|---|
| 0.42 | 2.29 | 0.44 | 1.17 | 0.55 | 1.57 | 2.10 | 1.29 |
| 0.6 | 1.31 | 0.27 | 0.55 | 0.31 | 0.033 | 0.016 | 0.11 |
| 1 | 0.93 | 0.58 | 0.19 | 0.37 | 0.25 | 0.22 | 0.24 |

- GIDL hardly changes with temperature, and inside the W 0.55 to 1 um, L 2 to 4 um bin it falls 20 times from L = 2.2 to L = 3.9. We put the power gate at 0.6/3.5, away from both bin edges, but the SS -40 C figure still rests on this one bin's fit.
- A narrower device is not always better: 0.42 um wide leaks more GIDL than 0.6 um in most bins.
- At SS -40 C the ratio is GIDL of M6 in gen1 over GIDL of M1B in gen2, so the extracted W and L of both must be checked against the bin edges before signoff.

## Event inverter

`event_tt.sp`, TT 27 C, with the chosen sizes.

| Figure | tfs_pixel | tfs_pixel_gen1 |
|---|---|---|
| N at the end of the 1 us reset | 1.79998 V | 1.80000 V |
| spike time at 100 pA (RST falling to X at VDD/2) | 1,082 us | 1,044 us |
| inverter threshold (N where X crosses VDD/2, DC) | 0.665 V | not run |

- At the threshold the inverter draws 0.50 uA and VP sags to 1.70 V through the 0.6/3.5 stack. That sag is part of the 0.665 V figure and of gen2's spike time, which is why gen2 is about 4 % slower than gen1.
- M6 at 1/1 and M7 at 0.42/1 put the threshold well below VDD/2. We left M7 as it is, because moving the threshold changes the conversion gain, which the lead settles before the spike_time nominal is locked.

## Latch set at SS -40 C

`latch_ss.sp` fires both pixels at 10 nA, raises ROWACK at 40 us, lets each COLREQB (200 fF, 1 Mohm keeper) fall through M9/M10, restores it with a strong switch 50 ns later, lowers ROWACK at 40.2 us and pulses RST again at 42 us.

| Figure | tfs_pixel (PC) | tfs_pixel_gen1 (S) |
|---|---|---|
| ROWREQB just before ROWACK rises | 0.083 V | 0.083 V |
| ROWACK at 50 % to latch node at 0.9 VDD | 3.83 ns | 3.92 ns |
| latch node 1 us after ROWACK falls | 1.79999 V, VP 8 nV | 1.79999 V, N 1.7994 V, X 5 nV |
| ROWREQB lowest value after ROWACK falls | 1.7985 V | |
| latch node at the end of the second RST | 1.5 uV, VP 1.798 V | 1.5 uV |

M13/M14 at 1.5/0.15 set both latches in under 4 ns against the 0.42/3 keeper stack, and the longer M15 stack still clears them against M16.

## Extracted tfs_pixel

`extracted_{tt,ss,ff}.sp` put the layout's extracted netlist (`signoff extract signoff/tfs_pixel.toml`, or the file that NETLIST names) in the same standby state by the same nodesets, at gmin 1e-16 and abstol 1e-17, and print its VDD current. They repeat the operating point at gmin 1e-17 and abstol 1e-18 and print the shift. Run them with `make extracted`.

| Corner | i_gen2_pa, R/C | Shift at 1e-17 / 1e-18 | i_gen2_pa, C only, e1da5d9 | i_gen2_pa, schematic | PC (V) | VP (V) |
|---|---|---|---|---|---|---|
| TT 27 C | 0.0704 | 1.1 % | 0.0705 | 0.0706 | 1.8 | 7.1e-11 |
| SS -40 C | 0.0161 | 2.1 % | 0.0167 | 0.0166 | 1.8 | 4.6e-11 |
| FF 85 C | 2.864 | 0.02 % | 2.86 | 3.07 | 1.8 | 1.0e-9 |

- The R/C column is the layout with its probe labels at the ends of their tracks, extracted with `parasitics = "rc"`.
- The C-only column is the first run of these decks, on the layout of commit e1da5d9 extracted with capacitance only. That run had no tolerance check.
- The R/C extraction of e1da5d9 read 59 fA more at every corner, an error of its milliohm resistors at PC and X (study "Power-off transient", Results).
- At FF 85 C the extracted figure is 7 % under the schematic one, whose diffusions are all 0.29 um long. We did not trace that difference device by device. These runs have no reference pixel, so they give no ratio.

## Not run

- Extracted netlists of tfs_pixel_gen1, which is not drawn yet. The figures above are schematic figures with our own diffusion areas, except those of the section Extracted tfs_pixel.
- The n-well to substrate diodes. Both pixels have an n-well at VDD, and gen2 has the VP well as well, which sits at 0 V in standby.
- The bench's own method (flash, closed-loop AER, samples at 1 ms and 10 ms). We used the operating point.
- Mismatch at SS -40 C and FF 85 C, the spike time at SS and FF, the threshold of gen1, and the spike time for M6 at 0.15 and 0.5.
- The latch check at TT and FF 85 C.

## Reproducing

Run from this folder, because ngspice reads `.spiceinit` (one thread, hsa compatibility) from the working directory.

```
make -j3          # every deck, logs in build/
make summary      # the name = value lines
```

Each deck also runs alone as `ngspice -b DECK.sp`. The mismatch and event decks take about 3 minutes each, and the others under a minute.
