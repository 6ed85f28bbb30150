# Two-row rule

The two-row bench (tfs_pixel design note, Two-row bench) runs the row AER of the design note's rule. This study runs the same bench with an AER that breaks the rule, to show that the bench sees the case of the second review when the rule is missing.

## Method

- `naive.patch` is a deliberate study bug. The two-row AER in `benches/aer.cir` grants the next row as soon as the last row's grant clears, without waiting for the columns to be restored, as the naive AER of the study "Two-row handshake".
- `make REVISION=<commit>` copies the project at that commit, applies the patch, builds it and runs `signoff sim signoff/tfs_pixel.toml two_row --corner tt,ss_cold,ff_hot --samples 0`. `build/figures.txt` holds each corner's figures.

## Results
