# CI time

`.ci/run` was run on a clean clone of main at commit fb50cb0 (the tree that this note was added to, apart from the note), with PDK_ROOT=/opt/pdk, an empty HOME and a copy of shared/ beside the clone. The run builds pair_n_in, pair_p_in, edge_n and edge_p, runs the unit tests (307 passed) and the whole `signoff run signoff/refdrv.toml`. It ended SIGNOFF OPEN, with lock, drc, lvs and pex passing for the four cells and both faults caught: drop_pair_finger by lvs:pair_n_in and split_pair_blocks by the matching tests.

| machine | command | time |
|---|---|---|
| 8 cores | `bash .ci/run` | 11 s |
| 2 cores | `taskset -c 0,1 bash .ci/run` | 15 s |

The planned budget is 45 minutes on 2 cores. The Magic extraction of the CDAC is not in this run, because the CDAC is not drawn yet (row `cell:refdrv:cdac`).

With PDK_ROOT unset, `.ci/run` stops at once with exit 1 and says how to set it.
