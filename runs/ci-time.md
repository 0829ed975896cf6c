# CI time

`.ci/run` was run on a clean clone of main at commit 6163698 (the tree that this note was added to, apart from the note), with an empty HOME and a copy of shared/ beside the clone. The run builds both input pairs, runs the unit tests and the whole `signoff run signoff/refdrv.toml`, which ended SIGNOFF OPEN with drc, lvs and pex passing for pair_n_in and pair_p_in and the drop_pair_finger fault caught.

| machine | command | time |
|---|---|---|
| 8 cores | `bash .ci/run` | 12 s |
| 2 cores | `taskset -c 0,1 bash .ci/run` | 14 s |

The planned budget is 45 minutes on 2 cores. The Magic extraction of the CDAC is not in this run, because the CDAC is not drawn yet (row `cell:refdrv:cdac`).
