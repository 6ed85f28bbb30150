# Two-row rule

The two-row bench (tfs_pixel design note, Two-row bench) runs the row AER of the design note's rule. This study runs the same bench with an AER that breaks the rule, to show that the bench sees the case of the second review when the rule is missing.

## Method

- `naive.patch` is a deliberate study bug. The two-row AER in `benches/aer.cir` grants the next row as soon as the last row's grant clears, without waiting for the columns to be restored, as the naive AER of the study "Two-row handshake".
- `make REVISION=<commit>` copies the project at that commit, applies the patch, builds it and runs `signoff sim signoff/tfs_pixel.toml two_row --corner tt,ss_cold,ff_hot --samples 0`. `build/figures.txt` holds each corner's figures.

## Results

From `make REVISION=6cb897a`. The run on commit 84e919a, before the AER was built from one row subcircuit, gave the same figures to every printed digit. The project's own figures, with the rule, are in the tfs_pixel design note (Two-row results).

| Corner | unfired_on | Steps in which pixel 2b powered off | Highest PC of 2b after ROWACK2 rose | Lowest COLREQB_B as ROWACK2 rose, 2 ns steps |
|---|---|---|---|---|
| TT 27 C | 0 | 5 ns at -5, -4.5 and -4 ns | 1.869 V | 1.26 V |
| SS -40 C | 0 | 5 ns at -5.5 and -4.5 ns | 1.854 V | 1.42 V |
| FF 85 C | 0 | 5 ns at -4.5, -4 and -3 ns | 1.886 V | 1.46 V |

- With the release delay of 5 ns the naive AER powers pixel 2b off at every corner, and unfired_on reads 0. PC rose to 1.85 V to 1.89 V and VP fell to 0 V in most of those steps. At -4 ns at TT PC reached 0.64 V, and at -4.5 ns at SS -40 C 0.24 V.
- With 2 ns no step powered 2b off. A pixel 1b whose X rose before the AER decided to release was served with row 1, and one whose X rose after pulled column B no lower than 1.26 V before ROWACK2 rose, too little for 2b's set path. The 2 ns case alone therefore does not tell the rule from the naive AER (design review, E4).
- No step of the naive AER recorded an event twice.
