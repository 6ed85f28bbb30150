Generated: the TT sweeps `read_q.txt`, `read_qb.txt` and `ncurve.txt` of `signoff run signoff/ts_sram.toml` at commit d29d6b5, copied from `build/signoff/ts_sram/spec/butterfly/tt` and `build/signoff/ts_sram/spec/ncurve/tt` with the prefix `tt_`.
