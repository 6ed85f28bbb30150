# Event delay

We hold the spike bench's event delay against a rerun of the same spike run whose steps across the event are held to a tenth of the bench's widest step there, at TT, SS -40 C and FF 85 C (design review, D4).

## Question

The event delay runs from N falling through the event inverter's threshold to ROWREQB falling, at 100 pA. It is the pixel's latency error and goes into the datasheet. Is the bench's figure right to a few nanoseconds, or does it still depend on the steps the solver takes across the event?

## Method

- `make` takes a copy of the project at `REVISION` (HEAD unless set) with `git archive`, applies `fine.patch`, builds the copy with `make all` and runs `signoff sim signoff/tfs_pixel.toml spike --corner tt,ss_cold,ff_hot --samples 0` there. The copy shares the project's `build/venv`.
- `fine.patch` is a study variant of the spike bench, not a fault. After the bench's own runs it reruns the last spike run with a pacer corner every tenth of the widest step across the event, from 1 us before the threshold crossing to 0.6 us after ROWREQB fell. Up to the first corner the rerun takes the same steps as the bench's first spike run, so the event falls among the corners. It prints the rerun's delay and widest step beside the bench's.
- `event_delay.py` reads each corner's run and fails (exit 1) unless the bench counted its event delay (event_ok 1), the rerun's event lies among its corners with steps of at most a tenth of the bench's widest step, and the bench's event_delay_ns lies within 10 % of the rerun's. A factor of 2 either way fails. It stops (exit 2) on a missing or garbled reading, or on a bench run that failed its own check.
- signoff's verdict of the copy is not taken, because `signoff sim` judges each per-corner spike_time row at every corner it runs. A run that leaves no table fails.

## Results

From `make REVISION=2d16ee1`, one nominal run at each corner. Each bench run resolved the event in its first spike run, and its widest step across the event is the one it printed.

| Corner | Bench event_delay_ns | Bench widest step | Rerun event delay | Rerun widest step | Bench against rerun |
|---|---|---|---|---|---|
| TT 27 C | 32.96 ns | 6.41 ns | 33.38 ns | 0.340 ns | -1.26 % |
| SS -40 C | 64.01 ns | 7.39 ns | 64.52 ns | 0.392 ns | -0.78 % |
| FF 85 C | 22.78 ns | 2.80 ns | 22.91 ns | 0.147 ns | -0.61 % |

- At every corner the bench reads within 1.3 % of the rerun, far inside the 10 % of the check, and a little short of it.
- Before commit 2d16ee1 the bench read 12, 32 and 15.8 ns (fresh-clone `.ci/run` of commit 5e1b959). It took the delay as the difference of two times printed to seven digits, and its steps across the event were wider than the delay. We ran the spike deck of commit 5e1b959, with the delay added as one interval and its widest step, in copies of the three nominal run folders of a `signoff run` of the same layout. It read 12.2, 32.4 and 15.7 ns at TT, SS -40 C and FF 85 C, with widest steps of 16.3, 45.7 and 22.9 ns.
- With trtol 1 alone, without the repeat, 13 of the 123 spike runs of a `signoff run signoff/tfs_pixel.toml` on a working copy spanned their event with a step wider than the delay, up to 98 ns, and read 4 ns to 8 ns. In the fresh-clone `.ci/run` of commit 2d16ee1, with the repeat, 19 mismatch samples took it and every one of the 123 runs counted its delay.
