# LU.b and wide-metal spacing on the kit's own cells

`make kit_cells` runs `rules/lu_b.py` and `rules/wide_metal.py` on every cell of the kit's standard-cell library (the 84 top cells of sg13g2_stdcell.gds) and of its I/O library (the 22 cells placed in the gallery cell of sg13g2_io.gds), reading both files in place under $PDK_ROOT/ihp-sg13g2/libs.ref. Each cell is judged alone, without neighbours. Run at commit 6ead692 on the 8-core machine, one cell at a time: 80 s for the 212 runs. A standard cell takes 0.26 to 0.36 s with lu_b and 0.16 to 0.23 s with wide_metal. An I/O cell takes 0.7 to 2.1 s with lu_b and 0.4 to 0.6 s with wide_metal, most of it reading the 71 MB file.

Every cell passes both scripts, so there is no hit to explain.

## LU.b

| cells | largest distance from N+ to a substrate tie |
|---|---|
| 84 standard cells | 0.850 um (sg13g2_fill_1) to 1.640 um (sg13g2_sdfrbp_1) |
| sg13g2_IOPadVdd, sg13g2_IOPadIOVdd | 10.700 um |
| sg13g2_IOPadInOut*, sg13g2_IOPadTriOut* | 4.735 um |
| sg13g2_IOPadIn, sg13g2_IOPadOut* | 3.230 um |
| sg13g2_IOPadAnalog | 2.810 um |
| sg13g2_IOPadVss, sg13g2_IOPadIOVss | 1.620 um |
| sg13g2_Corner and the seven fillers | no N+ Activ outside NWell |

Every standard cell carries its own p+ tap under the VSS rail, so none relies on taps placed beside it. The fill cells hold N+ too: sg13g2_fill_1 has an N+ strip butted to its tap, 0.85 um tall.

The first version of lu_b stopped on sg13g2_IOPadAnalog with an undecided search. N+ there lies between two parallel tie bars, 5.62 um apart, and the farthest points form a ridge along the middle. The search halved each box the way that lowered the higher half's bound, which across the ridge does not move, so it kept halving along the ridge until it reached its count limit. It now halves the way that leaves less of both halves' bounds above the bar, and reports 2.810 um at (40.000, 11.000) um. The case stands in tests/test_lu_b.py (test_ridge_between_parallel_ties, and test_ridge_off_the_halving_points for a ridge that no halving lands on), and both fail with the first version.

## Wide-metal spacing

Smallest space found where each rule applies (the scripts search up to twice the rule):

| rule | cells where it applies within the search | smallest space (um) | where |
|---|---|---|---|
| M1.e (0.22 um) | 39 standard cells, 13 I/O cells | 0.220 | at the rule in 17 standard cells, among them sg13g2_dfrbp_1 at (5.7525, 0.330) um over a run of 6.095 um |
| M1.f (0.6 um) | 16 I/O cells | 1.000 | the pad cells and the large fillers |
| M2.e (0.24 um) | sg13g2_IOPadVdd, sg13g2_IOPadIOVdd | 0.355 | (5.0425, 28.8025) um |
| M2.f (0.6 um) | 7 I/O cells | 1.105 | the InOut, Out and TriOut pads |
| M3.e to M5.f | none | | no wide line with a neighbour within twice the rule |
| TM2.bR (5 um) | 16 I/O cells | 5.000 | between wide TopMetal2 lines, at the rule |

In sg13g2_IOPadOut30mA, sg13g2_IOPadIn, sg13g2_IOPadVdd and sg13g2_Corner the TM2.bR spaces of 5.000 um lie between two wide lines, which the kit deck does not see (runs/rule_points.md): KLayout finds 4, 4, 2 and 8 facing edge pairs there without shielding and none with it. They meet the rule exactly.
