# CI time

`.ci/run` was run on a clean clone of main at commit 96350b3, with PDK_ROOT=/opt/pdk, PYTHON_EXE=/opt/eda/bin/python3, an empty HOME and a copy of shared/ beside the clone, first under `taskset -c 0,1` and then on a second clean clone on all 8 cores. The run builds the fourteen cells, checks the MIM units of cdac_side, runs the unit tests (1489 passed), the ring check, LU.b, the wide-metal spacing and the matching check on every cell and the whole `signoff run signoff/refdrv.toml`. Both runs ended SIGNOFF OPEN, with lock, drc, lvs and pex passing for the fourteen cells, the four match_ rows missed as listed and the six faults caught. Earlier rows were run the same way on twelve cells.

| commit | machine | command | time | signoff drc / lvs / pex / spec / faults |
|---|---|---|---|---|
| 96350b3 | 8 cores | `bash .ci/run` | 132 s | 15 s / 4 s / 4 s / 22 s / 16 s |
| 96350b3 | 2 cores | `taskset -c 0,1 bash .ci/run` | 157 s | 19 s / 12 s / 12 s / 62 s / 18 s |
| 238f2f6 | 8 cores | `bash .ci/run` | 116 s | 12 s / 3 s / 3 s / 19 s / 13 s |
| 238f2f6 | 2 cores | `taskset -c 0,1 bash .ci/run` | 162 s | 17 s / 18 s / 18 s / 65 s / 17 s |
| fde6e09 | 8 cores | `bash .ci/run` | 95 s | 9 s / 2 s / 2 s / 16 s / 9 s |
| fde6e09 | 2 cores | `taskset -c 0,1 bash .ci/run` | 140 s | 16 s / 12 s / 12 s / 58 s / 14 s |
| f6c39f4 | 8 cores | `bash .ci/run` | 110 s | 10 s / 2 s / 2 s / 18 s / 10 s |
| f6c39f4 | 2 cores | `taskset -c 0,1 bash .ci/run` | 154 s | 18 s / 12 s / 12 s / 66 s / 16 s |
| e79ac88 | 8 cores | `bash .ci/run` | 126 s | 12 s / 2 s / 2 s / 22 s / 12 s |
| e79ac88 | 2 cores | `taskset -c 0,1 bash .ci/run` | 150 s | 20 s / 7 s / 7 s / 63 s / 14 s |
| 6ead692 | 8 cores | `bash .ci/run` | 98 s | 14 s / 2 s / 2 s / 4 s / 10 s |
| 6ead692 | 2 cores | `taskset -c 0,1 bash .ci/run` | 120 s | 22 s / 14 s / 14 s / 24 s / 16 s |

From 238f2f6 to 96350b3 pair 5 of the large edge cells and its four rows were added. On 8 cores the run took 16 s longer, 11 s of it in the five signoff checks, and 5 s less on 2 cores. The spread between the two 8-core runs was not looked into further. From fde6e09 to 238f2f6 the two large edge cells, the twelve balance_edge_large rows and the new test file test_ties.tcl (229 cases, 2.7 s alone) add 21 s on 8 cores and 22 s on 2 cores. Most of the time added since 6ead692 goes to the spec check, which now runs the offset and mirror benches on 30 mismatch samples each at tt (120 sample runs in all), and to the new unit tests, among them the offset bench on kit stand-ins. The matching check takes 0.5 s for all twelve cells together (one run on the 8-core machine).

Most of the 33 s added on 8 cores from 82b1127 to 6ead692 went to the two rule test files, which draw and read a GDS file in a new Python for each of their 66 cases (16 s together when run alone), and to the 22 runs of the two scripts (7.4 s by the table below), all in series.

## LU.b and wide-metal spacing

Time of `rules/lu_b.py` and `rules/wide_metal.py` on each built cell at commit 6ead692, one run each on the 8-core machine with nothing else running, Python and KLayout start included:

| cell | lu_b (s) | wide_metal (s) |
|---|---|---|
| pair_n_in | 0.36 | 0.20 |
| pair_p_in | 0.35 | 0.20 |
| mirror_n_bias | 0.25 | 0.24 |
| mirror_p_bias | 0.26 | 0.25 |
| edge_n | 0.25 | 0.22 |
| edge_p | 0.22 | 0.15 |
| cdac_side | 0.29 | 1.47 |
| edge_mim | 0.22 | 0.32 |
| sense_route | 0.37 | 0.23 |
| open_route | 0.36 | 0.35 |
| edge_route | 0.36 | 0.24 |

wide_metal spends most of its time on cdac_side in the Metal4 shield, one polygon with 612 holes. The times on the kit's own cells are in runs/kit_cells.md.

## Earlier run, commit 82b1127

`.ci/run` was run on a clean clone of main at commit 82b1127, with PDK_ROOT=/opt/pdk, PYTHON_EXE=/opt/eda/bin/python3, an empty HOME and a copy of shared/ beside the clone, first on all 8 cores and then on a second clean clone under `taskset -c 0,1`. The run builds the eleven cells (pair_n_in, pair_p_in, mirror_n_bias, mirror_p_bias, edge_n, edge_p, cdac_side, edge_mim, sense_route, open_route and edge_route), checks the MIM units of cdac_side, runs the unit tests (865 passed), the ring check on every cell and the whole `signoff run signoff/refdrv.toml`. Both runs ended SIGNOFF OPEN, with lock, drc, lvs and pex passing for the eleven cells, the row route_coupling met (0 fF, the same at every corner), the earlier rows met as before, and the five faults caught, delete_substrate_ring by the ring check.

| machine | command | time | signoff drc / lvs / pex / spec / faults |
|---|---|---|---|
| 8 cores | `bash .ci/run` | 65 s | 12 s / 2 s / 2 s / 4 s / 10 s |
| 2 cores | `taskset -c 0,1 bash .ci/run` | 78 s | 20 s / 10 s / 10 s / 22 s / 16 s |

The unit tests grew by 118 cases, most of them in Magic (test_routes.tcl) and in KLayout (test_ring_check.py, which draws and reads a GDS file for each case). Those three files took 12 s together on the loaded machine.

## Ring check, commit 82b1127

Time of `rules/ring_check.py` on each built cell at commit 82b1127, one run each on the 8-core machine, Python and KLayout start included:

| cell | sensitive devices | time (s) |
|---|---|---|
| pair_n_in | 2 | 0.23 |
| pair_p_in | 2 | 0.27 |
| mirror_n_bias | 18 | 0.24 |
| mirror_p_bias | 18 | 0.25 |
| edge_n | 0 | 0.16 |
| edge_p | 0 | 0.16 |
| cdac_side | 0 | 0.18 |
| edge_mim | 0 | 0.29 |
| sense_route | 1 | 0.25 |
| open_route | 1 | 0.24 |
| edge_route | 0 | 0.26 |

## Earlier run, commit 5f35553

`.ci/run` was run on a clean clone of main at commit 5f35553, with PDK_ROOT=/opt/pdk, PYTHON_EXE=/opt/eda/bin/python3, an empty HOME and a copy of shared/ beside the clone, first on all 8 cores and then on a second clean clone under `taskset -c 0,1`. The run builds the eight cells (pair_n_in, pair_p_in, mirror_n_bias, mirror_p_bias, edge_n, edge_p, cdac_side, edge_mim), checks the MIM units of cdac_side, runs the unit tests (747 passed) and the whole `signoff run signoff/refdrv.toml`. Both runs ended SIGNOFF OPEN, with lock, drc, lvs and pex passing for the eight cells, the rows cdac_ratio, mirror_n_ratio, mirror_p_ratio and the four balance rows met at the three corners, and the four faults caught.

| machine | command | time | signoff drc / lvs / pex / spec / faults |
|---|---|---|---|
| 8 cores | `bash .ci/run` | 26 s | 7 s / 1 s / 1 s / 3 s / 4 s |
| 2 cores | `taskset -c 0,1 bash .ci/run` | 33 s | 14 s / 7 s / 7 s / 12 s / 7 s |

The same runs at commit cce089d took 28 s and 38 s.

The spec step then ran five benches at three corners (cdac_ratio, both mirrors and both balance benches). Each mirror bench runs two operating points and four more for the saturation check, and each balance bench one AC analysis.

## Earlier run, commit 9e8ca8f

| machine | command | time |
|---|---|---|
| 8 cores | `bash .ci/run` | 18 s |
| 2 cores | `taskset -c 0,1 bash .ci/run` | 27 s |

That run built six cells and ran 407 unit tests.

## cdac_side

| step | 8 cores | 2 cores | source |
|---|---|---|---|
| draw in Magic (`make build/cells/cdac_side.mag`, Magic start included) | 0.38 to 0.42 s | 0.31 to 0.38 s | three runs each, commit 9e8ca8f |
| Magic extraction inside `signoff run` | 0.37 s | 0.46 s | times of extract.log.cmd and extract.log in build/signoff/refdrv/cells/cdac_side of the two CI runs |
| signoff drc, all six cells | 5.5 s | 11.4 s | report.json of the two CI runs |
| signoff lvs / pex, all six cells | 0.9 s / 0.9 s | 2.4 s / 2.4 s | report.json |
| signoff spec (the cdac_ratio bench at three corners) | 1.2 s | 2.2 s | report.json |
| signoff faults, all four | 3.8 s | 6.4 s | report.json |

The extraction of 612 MIM units with parasitics "c" takes well under a second (0.46 s to 0.70 s on 2 cores over the runs of this issue), far from the 2 to 3 minutes per 256 units that the tool documentation gives for resistance extraction.

## Projection

The whole CDAC holds two sides (1,224 MIM units with their dummies), the bottom-plate switches and their drivers. Scaling the measured extraction with the unit count gives under 2 s on 2 cores for the capacitors, and the switches and drivers add a few hundred transistors, which the first tiles extract in under a second. The CDAC faults (resize_mim_unit, resize_mim_unit_msb and short_vreft_bottom_plate) each repeat one build and one extraction, a few seconds each. The drc of a cell of about 20,000 um2 adds some seconds to the KLayout start-up that dominates drc today.

| step | planned minutes on 2 cores | projected |
|---|---|---|
| build of every layout, netlist and bench | 4 | planned |
| unit tests and own rule checks | 2 | planned |
| drc, lvs and pex of the tiles and refdrv | 6 | planned |
| drc, lvs and pex of cdac | 12 | under 1 |
| spec at three corners, plus 30 mismatch samples of the DC bench | 12 | planned |
| faults | 9 | planned |
| total | 45 | about 34 |

With the CDAC line replaced by its measured scale, the projection is about 34 minutes on 2 cores, inside the 45 minutes planned, so no remedy is needed. The step that is not measured yet and can cost the most is the msb bench, a transient of the driver on the extracted CDAC at three corners within the spec step. It is timed on 2 cores when it is built.

With PDK_ROOT unset, `.ci/run` stops at once with exit 1 and says how to set it. It stops the same way when PYTHON_EXE does not name a Python with the klayout module.
