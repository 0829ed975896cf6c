# MIM shield slivers and group centroids

## Metal4 beside the track holes

Every column of a MIM array starts its Metal3 tracks at the offset of the fullest column, and each track has a hole in the Metal4 shield 0.29 um wider than the track on either side. Without dummies the shield ends at the outer plates, so a hole of an outer column can end less than the 0.2 um of M4.a inside the side of the shield. Since df2b970 such a hole is opened through the side instead. Arrays with dummies are not affected, because their outer active columns lie inside the shield, and the variants of cdac_side and edge_mim are the same as before (their .mag files equal those of ab6432c apart from time stamps).

Each array below was drawn alone by `agora::mimarray` in Magic at the automatic pitch, written to GDS with `gds write`, and checked with the kit deck (`klayout -b -r $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/ihp-sg13g2.drc -rd input=... -rd topcell=... -rd threads=1`). The figures are the deck's M4.a items, and the deck found nothing else.

| unit (um) | groups | rings | ab6432c | df2b970 |
|---|---|---|---|---|
| 1.52 x 1.435 | 13, 11, 9, 6, 6, 6, 3, 1 | 0 | 5, left side | clean |
| 1.6 x 1.435 | 13, 11, 9, 6, 6, 6, 3, 1 | 0 | 5, left side | clean |
| 1.2 x 1.2 | 12, 6, 3, 3 | 0 | 4, left side | clean |
| 1.14 x 1.145 | 9, 7, 5, 3 | 0 | 4, left side | clean |
| 1.14 x 1.145 | 11, 6, 10, 3, 2, 11, 6 | 0 | 5, both sides | clean |
| 1.635 x 1.6 | 2, 10, 7, 9, 10, 9, 9 | 0 | 1, right side (5 nm wide) | clean |
| 1.25 x 1.2 | 10, 2, 9, 10, 11, 2, 3, 2 | 0 | 4, both sides | clean |
| the first four lists | as above | 1 | clean | not run |
| 1.14 x 1.145 | 11, 6, 10, 3, 2, 11, 6 | 1 | not run | clean |

The first six arrays make up edge_mim_bare, which passes drc, lvs and pex in the signoff run of 4960f5e. The unit test mimarray-bare-shield counts the M4.a boxes of Magic's full DRC style on the same six arrays (20, 20, 16, 16, 18 and 3 at ab6432c, none since).

## Centroids of the placement

`runs/mim_placement.tcl` places 20,000 random group lists (1 to 10 groups of 1 to 40 units, seed 7) with the shared placement of `tiles/agora/mimshape.tcl` and measures every centroid from the map. It takes 90 s.

| finding | lists |
|---|---|
| an even group off the centre | 0 (0 groups) |
| an odd group of three or more units past half a pitch | 351, 3 of them in more than one row |
| a group of one unit more than one pitch off | 36 |
| refused by `agora::mim_centring` | 371, exactly those of the two rows above |

5,446 of the lists have a unit count of 1 or a prime and so make one row, where the odd units of many odd groups spread along the row. Before 4960f5e the generator refused only the 36 lists with a group of one unit too far out and drew the other 335 lists with an odd group past half a pitch. Since 4960f5e both the generator and expand.tcl refuse them.
