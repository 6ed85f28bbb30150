# Dark current at N

We traced every current into and out of the photodiode node N of the R/C-extracted tfs_pixel while it integrates, at FF 85 C and SS -40 C, with each device's sensitivity to its own threshold. From those sensitivities and the kit's mismatch constants we predicted the spread of the spike time at 100 pA and held it against the spike bench's 40 mismatch samples.

## Question

Why does the spike spread read 12.92 % at FF 85 C where it reads 0.64 % at TT and 0.50 % at SS -40 C (design review, H5)? Which device sets it, and does the spread that its sensitivity predicts agree with the measured one? Which size brings the spread at FF 85 C under the specification's 3 %?

## Circuit

- The extraction is that of `signoff extract signoff/tfs_pixel.toml` (`parasitics = "rc"`), and the device names come from the schematic `build/spice/tfs_pixel.spice`. Two layouts were run, the one of commit def3825 with M3 at 0.42/0.15 ("before") and the one that lengthens M3 to 0.42/1 ("after").
- `integration.cir` holds the pixel in its integrating state. RST is low, RSTB and ROWACKB are high and ROWACK is low. The bus pull-ups are 100 kohm from their own supply.
- An ideal source forces N, so the feedback through M3 cannot pull it, and every point of a sweep is the integrating state at that voltage.
- The photodiode is drawn without the kit's series resistance of 981e-12 ohm (`rs_int=0` on its line). Its inner node hangs on 1e9 S, and a rounding error of 1.3e-17 V there read as 13 nA out of N at one point of a sweep at SS -40 C, on the extraction of commit 15e30ab. The runs of commits def3825 and 5e1b959 in Results kept the resistance.
- PC is held at 0 V through 1 ohm. Without it the SS -40 C sweep fell back to gmin stepping at one point, and the PC latch landed in standby (PC at 1.8 V, VP at 0.21 V at N = 1.445 V). The state check below caught it.

## Method

- `dark_current.py deck` maps each extracted device to its schematic name with the mapping of the study "Standby contributors" and puts every device terminal on a piece of N behind its own 0 V source. These are the photodiode's cathode, the drains of M2 and M3, and the gates of M6 and M7.
- N falls from 1.8 V, its level at the end of reset, in 5 mV steps to 0.75 V and in 0.5 mV steps to 0.5 V. M3 turns on as X rises within about 20 mV of the threshold, and its current grows a hundredfold there, so the fine steps are needed.
- M2, M3, M4, M6 and M7 each get a source in series with the gate. A threshold 2 mV higher is a gate 2 mV lower for an NMOS and 2 mV higher for a PMOS. The sweep is repeated with each device shifted up and down.
- The capacitance at N comes from an AC analysis at 1 MHz every 50 mV from 1.8 V to 0.7 V. Below 0.7 V it is held at its value there. Within about 50 mV of the threshold the admittance at N is ruled by the loop through X and M3, and at 0.645 V it read 842 pF at FF 85 C.
- `dark_current.py report` takes the spike time as t = ∫ C(V) dV / (I + I_dark(V)) from 1.8 V down to the threshold, where X crosses VDD/2, with I = 100 pA. A path's average current is its charge over that time. The sensitivity of a path is the change of its average current per millivolt of its own threshold, and a device's time slope is the change of t per millivolt.
- Each device's threshold sigma comes from the kit's continuous models, as `make matching` takes it (`aralia.matching.sigma_vth`). The kit models mismatch in the threshold only, and its diodes have none.
- The linear spread adds the time slopes times the sigmas in quadrature. The predicted spread draws the model 4000 times with seed 24. A device with a leakage at N (M2, M3) scales it as exp(-k dVth), with k from its shifted sweeps at every level. A device without one (M4, M6, M7) moves the time by its time slope, which for M6 and M7 holds the shift of the threshold and of the turn-on of M3 with it.
- The report fails (exit 1) when the senses and the forcing source differ by more than 1 % or 1 fA on average, when the model's spike time lies more than 10 % off the spike bench's nominal, or when the measured spread lies outside a factor of 1.5 of the prediction either way. It stops (exit 2) on a missing or garbled sweep, log or sample, a threshold that X never crosses, or a point where PC is above 0.1 VDD or VP below 0.9 VDD down to the threshold.

## Results

All currents in pA, positive out of N. The "before" runs are `dark_current.py deck ff` and `report` on the extraction of commit def3825, against the 40 FF 85 C samples of a `signoff run signoff/tfs_pixel.toml` on that layout, which read 12.92 % as in the fresh-clone `.ci/run` of commit 79bf74e. The "after" runs are `make dark-current` in the fresh-clone `.ci/run` of commit 5e1b959, with M3 at 0.42/1, against the samples of the same run.

### FF 85 C

| Path | Kind | Before, at 1.8 V | Before, average | After, at 1.8 V | After, average |
|---|---|---|---|---|---|
| D1 | photodiode junction, out of N | 58.21 | 58.21 | 58.21 | 58.21 |
| M3 through M4 | subthreshold and drain junction, out of N | 11.82 | 10.29 | 3.88 | 6.24 |
| M2 from VP | off current into N | 0.00002 | -0.295 | 0.00002 | -0.295 |
| M6 and M7 gates | gate current | 0 | 0 | 0 | 0 |
| forcing source | | 70.03 | 68.20 | 62.13 | 64.16 |

M3's average is higher than its current at 1.8 V after the change because it holds the last millivolts before the threshold, where X rises and M3 turns on.

| Device | W/L before | sigma (mV) before | Time slope (us/mV) before | Share of the spread before | W/L after | sigma (mV) after | Time slope (us/mV) after | Share after |
|---|---|---|---|---|---|---|---|---|
| M3 | 0.42/0.15 | 55.45 | 0.695 | 6.07 % | 0.42/1 | 9.59 | 0.400 | 0.59 % |
| M7 | 0.42/1 | 9.59 | -0.486 | 0.73 % | 0.42/1 | 9.59 | -0.486 | 0.72 % |
| M6 | 1/1 | 5.86 | 0.168 | 0.15 % | 1/1 | 5.86 | 0.162 | 0.15 % |
| M2 | 0.42/1 | 9.04 | -0.0005 | 0.0007 % | 0.42/1 | 9.04 | -0.0006 | 0.0009 % |
| M4 | 0.42/0.15 | 55.45 | 0.0000002 | 0 | 0.42/0.15 | 55.45 | 0.0000009 | 0 |

M3's own sensitivity is -0.184 pA/mV before and -0.101 pA/mV after (average current). M2's is 0.0001 pA/mV.

| Figure | Before | After |
|---|---|---|
| threshold (V) | 0.6449 | 0.6449 |
| model spike time (us) | 634.9 | 649.4 |
| spike bench nominal (us) | 652.22 | 667.58 |
| model against bench | -2.7 % | -2.7 % |
| linear spread | 6.11 % | 0.94 % |
| predicted spread, drawn | 9.95 % | 0.96 % |
| measured spread, 40 samples | 12.92 % | 1.125 % |
| measured over predicted | 1.30 | 1.18 |

### SS -40 C, after

The photodiode carries 0.0002 pA and M3 0.0004 pA at 1.8 V. On average M3 carries 0.33 pA, all of it within millivolts of the threshold. The time slopes are -0.860 us/mV for M7 and 0.475 us/mV for M6, and their shares are 0.63 % and 0.21 %. M3's share is 0.008 %. The linear spread is 0.67 % and the drawn one 0.67 %, against a measured 0.654 % over 40 samples (measured over predicted 0.97). The model's spike time is 1303.2 us against the bench's 1336.66 us (-2.5 %).

## Findings

- At FF 85 C the photodiode carries 85 % of the dark current, but it has no mismatch in the kit. M3 carries most of the rest, and with a threshold sigma of 55 mV at 0.42/0.15 it sets 6.1 % of the linear spread where M6 and M7 together set 0.75 %. This confirms H5.
- The sigma of a minimum-length nfet_01v8 is large because the kit scales its mismatch term by factors of W and L, 4.15 at 0.42/0.15 against 1.85 at 0.42/1.
- Below threshold M3's current is exponential in its threshold, 20.4 per volt at FF 85 C, and a draw two sigma low leaks 9.7 times the nominal. So the linear spread (6.1 %) falls a factor of 2.1 below the measurement, outside the check, and the drawn model (9.95 %) comes within 1.30 of it.
- M3 at 0.42/1 leaks a third as much at 1.8 V, and its sigma falls to 9.6 mV. The predicted spread at FF 85 C falls to 0.96 %, with M7 and M3 about equal. M4 stays at 0.42/0.15, because it is on while the pixel integrates and its threshold moves the time by nothing measurable.
- M2's off current flows into N, but only 0.3 pA, and it moves with M2's threshold by 0.0001 pA/mV. The gates of M6 and M7 carry no current, because every fet model of the kit sets `igcmod = 0` and `igbmod = 0`.

## Not run

- TT. The DC sweeps there fell back to gmin stepping at most points, and the nominal sweep alone took more than two minutes, so the eleven sweeps would take most of an hour. `make matching` compares the TT spread with its Pelgrom estimate instead.
- The split of M3's drain current into subthreshold and junction current.
- Mismatch draws with another seed, and the dependence of the photodiode's dark current on anything but voltage and corner.

## Reproducing

Run from this folder, because ngspice reads `.spiceinit` (one thread, hsa compatibility) from the working directory. `signoff extract signoff/tfs_pixel.toml` must have written the extraction, and `signoff run signoff/tfs_pixel.toml` the spike samples at both corners.

```
make -j2          # both corners, each deck about 40 s (FF 85 C) and 3 minutes (SS -40 C)
make EXTRACTED=... SCHEMATIC=... SPEC=...
```

`make dark-current` in the repository root runs the same on the netlist and spec folder of the last `signoff run`, and `.ci/run` calls it.
