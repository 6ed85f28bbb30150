# Standby contributors

We traced the dark standby current of the R/C-extracted tfs_pixel and tfs_pixel_gen1 device by device, at TT 27 C, SS -40 C and FF 85 C, all at 1.8 V.

## Question

Which devices carry each pixel's standby VDD current on its extracted layout, and how does that current split into subthreshold (source) current, body current (GIDL and junction), gate current and the photodiode? architecture.md and review finding R8 say that at SS -40 C the ratio gen1/gen2 is set by the GIDL of off PMOS devices. We also wanted the extracted totals beside the schematic figures of the study "Standby prototype".

## Circuit

Both pixels are the extractions in `build/extracted` at commit 3c3680e, written by `signoff extract signoff/tfs_pixel.toml` with `parasitics = "rc"`. Their schematics are `build/spice/tfs_pixel.spice` and `build/spice/tfs_pixel_gen1.spice`.

`standby.cir` is the circuit of the prototype's `standby_circuit.cir`. Each pixel has its own 1.8 V supply. RST is low, RSTB and ROWACKB are high, ROWACK is low, and each pixel's ROWREQB and COLREQB are pulled up through 100 kohm from a separate periphery supply. The nodesets pick the standby branch.

| Pixel | Nodesets | State check |
|---|---|---|
| tfs_pixel (gen2) | PC 1.8 V, VP, N and X 0 V | PC above 0.9 VDD, VP below 0.1 V |
| tfs_pixel_gen1 | S 1.8 V, SB 0 V, N 1.8 V, X 0 V | S above 0.9 VDD, N above 0.95 VDD, X below 0.1 V |

The layout names the power-gate device at VP M1A and the one at VDD M1B, the reverse of the prototype's `pixels.cir`. The same holds for gen1's latch inverter M21A (drain at SB) and M21B. So the prototype's "GIDL of M1B" and "GIDL of M21B" are M1A and M21A here.

## Method

- `contributors.py` reads both extracted netlists and maps each device back to its schematic name. It matches model, W, L, the gate net and the drain and source nets in either order, after cutting the piece suffix (`pc__label3xt5` is PC, `m15_1__a_3145_1609t0` is m15_1). The stacks come apart on their inner nodes m1a_1, m15_1, m17_1 and m21a_1. A device that matches no schematic device or more than one, a schematic device left over, or a body on the wrong net stops the script with a message.
- All 21 devices of tfs_pixel and 23 of tfs_pixel_gen1 map, 13 of each with drain and source swapped against the schematic. The deck lists the mapping as comments.
- In the deck every device terminal on a piece of VDD or VSS goes through its own 0 V source, 30 in tfs_pixel and 37 in tfs_pixel_gen1. The extraction's wire resistors and capacitors stay as they are. The log prints each source as `gen2.from_vdd.m16_source` or `gen1.to_vss.d1_anode`, in pA.
- The deck takes a DC operating point at gmin 1e-16, abstol 1e-16 and `itl1=20000`, as the prototype's Method explains. It is the DC point in the standby state that the bench rule after review finding H3 asks for.
- The sum check adds each pixel's VDD terminals and compares the sum with its pin current. `sum_closed` is 1 when they agree within 1 % or 1 fA.
- The body current of each device is split with BSIM4's output variables in the same deck. GIDL is igidl plus igisl, and junction current is minus ibd minus ibs. The `body_rest` lines give the measured body current less both, at most 0.0005 pA (M15A at FF 85 C). `m6_bins_ss.sp` puts M6 alone at its standby bias and reads the same 0.168 pA of GIDL as the pixel deck.
- The deck sums each pixel by kind (`split` lines). GIDL and junction current are the body currents of the PMOS on VDD and of the NMOS. Only NMOS with a drain at a node that VDD feeds carry any. The photodiode is D1's anode current. Gate current is the sum of igs, igd and igb over all devices. Subthreshold current is what is left of the VDD terminal sum. M5, M9, M10 and M11 are left out, because their current comes from the bus pull-ups (11.4 pA through M11 and M5 at FF 85 C) and is in neither VDD figure.
- The tolerance check repeats the operating point with gmin at 1e-17. At TT and FF 85 C abstol goes to 1e-17 too. At SS -40 C the two pixels together do not converge at abstol 1e-17, so that corner keeps abstol at 1e-16. That run fell back to gmin stepping, source stepping and a transient op, and landed at 0.88 uA (gen2) with `state_ok = 1` and `sum_closed = 0` (`contributors.py ss build/contributors_ss_abstol.sp --tight-abstol 1e-17`).

## Results

All currents in pA, from `make -j3` (`build/contributors_{tt,ss,ff}.log`).

### tfs_pixel

| Devices | Path from VDD | Kind | TT 27 C | SS -40 C | FF 85 C |
|---|---|---|---|---|---|
| M15A, M15B | M16 (on) to PC | source (subthreshold) | 0.0221 | 0.00003 | 0.904 |
| M15A, M15B | M16 (on) to PC | body (junction) | 0.0010 | 0.0002 | 0.353 |
| M17A, M17B | M16 (on) to PC | source (subthreshold) | 0.0221 | 0.00003 | 0.904 |
| M17A, M17B | M16 (on) to PC | body (junction) | 0.0010 | 0.0002 | 0.353 |
| M1A | n-well to VP, out through M18 (on) | body (GIDL) | 0.0235 | 0.0158 | 0.0330 |
| M1A | n-well to VP, out through M18 (on) | body (junction) | 0.0008 | 0.0002 | 0.317 |
| rest | | | -0.0004 | -0.00002 | 0.0003 |
| VDD pin | | | 0.0702 | 0.0164 | 2.864 |

### tfs_pixel_gen1

| Devices | Path from VDD | Kind | TT 27 C | SS -40 C | FF 85 C |
|---|---|---|---|---|---|
| D1 | M19 (on) to N | photodiode | 0.214 | 0.0002 | 58.2 |
| M6 | n-well to X, out through M12 and M7 (on) | body (GIDL) | 0.146 | 0.168 | 0.128 |
| M6 | n-well to X, out through M12 and M7 (on) | body (junction) | 0.0011 | 0.0002 | 0.458 |
| M21A | n-well to SB, out through M22 (on) | body (GIDL) | 0.0235 | 0.0158 | 0.0330 |
| M21A | n-well to SB, out through M22 (on) | body (junction) | 0.0008 | 0.0002 | 0.317 |
| M15A, M15B | M16 (on) to S | source (subthreshold) | 0.0221 | 0.00003 | 0.904 |
| M15A, M15B | M16 (on) to S | body (junction) | 0.0010 | 0.0002 | 0.353 |
| M17A, M17B | M16 (on) to S | source (subthreshold) | 0.0221 | 0.00003 | 0.904 |
| M17A, M17B | M16 (on) to S | body (junction) | 0.0010 | 0.0002 | 0.353 |
| rest | | | 0.0193 | -0.0005 | 2.50 |
| VDD pin | | | 0.451 | 0.184 | 64.16 |

The stacks' rows are the `to_vss` lines of M15B's and M17B's sources and of both bodies of each stack. The M1A, M6 and M21A rows are their `gidl` lines and their `from_vdd` body lines less GIDL. The rest is the pin current less the rows. In gen1 it holds the M3, M4 and M4B path from N (0.0198, 0.0002 and 2.49 pA, under 5 % at every corner).

### Totals

| Corner | i_gen2_pa | i_gen1_pa | Ratio | Check at gmin, abstol | i_gen2_pa | i_gen1_pa | Ratio | Shift gen2 | Shift gen1 |
|---|---|---|---|---|---|---|---|---|---|
| TT 27 C | 0.0702 | 0.451 | 6.43 | 1e-17, 1e-17 | 0.0693 | 0.450 | 6.50 | 1.3 % | 0.22 % |
| SS -40 C | 0.0164 | 0.184 | 11.2 | 1e-17, 1e-16 | 0.0159 | 0.184 | 11.6 | 3.4 % | 0.33 % |
| FF 85 C | 2.864 | 64.16 | 22.4 | 1e-17, 1e-17 | 2.863 | 64.16 | 22.4 | 0.03 % | 0.002 % |

Both pixels were in their standby state in every run (`state_ok = 1`, `tight.state_ok = 1`).

### By kind

Sums of the VDD terminals by kind (`split` and `gate_pa` lines).

| Kind | gen2 TT | gen2 SS | gen2 FF | gen1 TT | gen1 SS | gen1 FF |
|---|---|---|---|---|---|---|
| source (subthreshold) | 0.0435 | -0.0005 | 1.807 | 0.0617 | -0.0002 | 3.12 |
| body, GIDL | 0.0235 | 0.0158 | 0.0330 | 0.170 | 0.1835 | 0.161 |
| body, junction | 0.0029 | 0.0007 | 1.024 | 0.0061 | 0.0012 | 2.66 |
| photodiode | 0 | 0 | 0 | 0.214 | 0.0002 | 58.2 |
| gate | 0 | 0 | 0 | 0 | 0 | 0 |
| sum of the VDD terminals | 0.0699 | 0.0160 | 2.864 | 0.452 | 0.1847 | 64.16 |

### Checks

| Corner | gen2 sum less pin | gen1 sum less pin | gen2 schematic | gen1 schematic | Ratio schematic | gen2 R/C, prototype study |
|---|---|---|---|---|---|---|
| TT 27 C | -0.0002 (0.3 %) | 0.0004 (0.09 %) | 0.0706 | 0.436 | 6.18 | 0.0704 |
| SS -40 C | -0.0004 (2.5 %) | 0.0006 (0.3 %) | 0.0166 | 0.204 | 12.3 | 0.0161 |
| FF 85 C | -0.0005 (0.02 %) | 0.0001 (0.0002 %) | 3.07 | 48.6 | 15.9 | 2.864 |

The schematic figures are those of the study "Standby prototype" (Results, `ngspice -b standby_{tt,ss,ff}.sp` there), and the last column is its section "Extracted tfs_pixel" (abstol 1e-17). Its per-device lines below come from the same decks.

- gen2 agrees with the schematic within 0.6 % at TT and 1.1 % at SS -40 C. At FF 85 C it reads 6.6 % less. Of that 0.204 pA, 0.201 pA sits in the two NMOS stacks, which carry 1.257 pA each on the layout against 1.358 pA in the schematic (`gen2.to_vss.m15b` there counts source and both bodies).
- gen1 reads 3.5 % more at TT, 9.6 % less at SS -40 C and 32 % more at FF 85 C. The photodiode makes most of the TT and FF differences (0.214 against 0.199 pA, and 58.2 against 42.6 pA). M6's GIDL makes most of the SS difference (0.168 against 0.187 pA, `gen1.from_vdd.m6_body` there). The two tables below show both causes.

The prototype passes the photodiode `pj=40`, but the kit's subcircuit takes `perim`, so its diode kept the default perimeter of 1 um. `photodiode_ff.sp`, FF 85 C, 1.8 V:

| Instance | Parameters | Dark current (pA) |
|---|---|---|
| extracted | area=100 perim=40 | 58.2 |
| prototype | area=100 pj=40 | 42.6 |
| unit | area=100 perim=1 | 42.6 |

M6 (1/1) sits where four pfet_01v8 bins meet, at W = 1 um and L = 1 um. `m6_bins_ss.sp` puts it at its standby bias at SS -40 C:

| Instance | W/L (um) | Bin W, L (um) | GIDL (pA) |
|---|---|---|---|
| extracted | 1/1, written as numbers | 1 to 3, 1 to 2 | 0.168 |
| prototype | 1/1, through the `pmos` subcircuit of `pixels.cir` | 0.55 to 1, 0.5 to 1 | 0.187 |
| narrow_short | 0.999/0.999 | 0.55 to 1, 0.5 to 1 | 0.188 |
| narrow_long | 0.999/1.001 | 0.55 to 1, 1 to 2 | 0.196 |
| wide_short | 1.001/0.999 | 1 to 3, 0.5 to 1 | 0.158 |
| wide_long | 1.001/1.001 | 1 to 3, 1 to 2 | 0.168 |

The bins of the nudged devices follow from the kit's model file. The extracted device reads the figure of wide_long and the prototype's that of narrow_short.

## Findings

- At SS -40 C GIDL carries 98.6 % of gen2's terminal sum and 99.4 % of gen1's, which confirms R8. In gen2 it is M1A, the power-gate device with its drain at VP. In gen1 it is M6 (91 % of the pin current) and M21A (8.7 %). M21A is the same device as M1A at the same bias, so the ratio is close to one plus the GIDL of M6 over that of M1A, 1 + 0.168 / 0.0158 = 11.6, against 11.2 at the pins.
- At TT gen2 splits into subthreshold current of the M15 and M17 stacks (63 %, passed from VDD by M16) and M1A's GIDL (34 %). gen1 is the photodiode (47 %) and M6's GIDL (32 %), with the latch stacks and M21A at about 5 % each.
- At FF 85 C gen2 is 63 % subthreshold current of the NMOS stacks and 36 % junction current. M1A's body current there is 91 % junction and only 9 % GIDL. gen1 is 91 % photodiode.
- No gate current. Every fet model of the kit sets `igcmod = 0` and `igbmod = 0`, and the `gate_pa` lines read 0.
- M6 at 1/1 lies on a bin corner, and its GIDL at SS -40 C spans 0.158 pA to 0.196 pA over the four bins. Which bin ngspice takes depends on how W and L are written. Put in place of M6's 0.168 pA in the SS run, that span moves the ratio from about 10.6 to 12.9. A size inside one bin would make the figure independent of the netlist's number formatting. That is for the designers, because M6's size also sets the inverter threshold.
- The prototype's photodiode carries 27 % less dark current at FF 85 C than the drawn 100 um2 with its 40 um perimeter. The 42 pA of the hazard table and of R7 matches the 1 um-perimeter figure. With the perimeter, gen1 and the FF ratio rise (22.4 here against 15.9).
- At SS -40 C the figures resolve to about 0.5 fA, 3 % of gen2. The pin current and the terminal sum differ by 0.4 fA, and M16's source reads -0.1 fA where its stacks draw 0.4 fA. Wire resistors below 1 ohm on VDD and PC resolve current only in steps near 0.7 fA (study "Power-off transient"). Every junction figure at SS (0.18 fA to 0.22 fA per device) is mostly the current of gmin, 0.18 fA at 1e-16 S across 1.8 V, and that makes most of the 3.4 % shift of gen2's check run.
- The state check did not catch the false operating point of the SS run at abstol 1e-17. It passed with 0.88 uA in gen2 and 1.0 uA in gen1, and only the sum check flagged it.

## Not run

- The n-well to substrate diodes, which the extraction does not hold.
- Mismatch, other process corners and other supplies.
- The standby bench's own transient into the standby state. We used the nodesets and a DC operating point.
- A tolerance check at abstol 1e-17 for SS -40 C. It does not converge with both pixels in one deck.
- The split of the FF 85 C difference in the NMOS stacks between subthreshold and junction current. The prototype senses each stack's source and bodies together.

## Reproducing

Run from this folder, because ngspice reads `.spiceinit` (one thread, hsa compatibility) from the working directory. `signoff extract signoff/tfs_pixel.toml` must have written both extractions first.

```
make -j3          # three corners and the two kit checks, logs in build/
make summary      # the name = value lines
```

`make GEN2=... GEN1=... SCHEMATIC_GEN2=... SCHEMATIC_GEN1=...` runs other netlists. Each corner deck also runs alone as `ngspice -b build/contributors_tt.sp`, in about 10 seconds. The failed SS check at abstol 1e-17 is

```
../../build/venv/bin/python contributors.py ss build/contributors_ss_abstol.sp --tight-abstol 1e-17
ngspice -b build/contributors_ss_abstol.sp
```
