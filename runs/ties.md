# Inner ties of pairs and mirrors

A pair or mirror large in both directions leaves the middle of its active area more than 20 um from the ring around it, which LU.a (P+ Activ in NWell to an n-well tie) and LU.b (N+ Activ to a substrate tie) forbid. `agora::pair` and `agora::mirror` therefore draw inner ties when `ties` asks for them: columns of taps (p+ for NMOS, n+ in the n-well for PMOS) that split every finger row at unit boundaries. Each tie has a column of contacts under Metal1 and a B line on Metal3 across the whole variant, joined to the tie by a Via1 and Via2 stack in each row it crosses. The cell runs the B line to its ring (`agora::ties_down`), so the ties reach VSS or VDD on metal and not only through the substrate or the well.

## Placement

The boundaries come in pairs about the row centre, with the centre itself for an odd count, so that the half turn of a pair and the mirror image of a mirror keep their ties. A set is taken only if every device or branch keeps its centroid, that is when its units have on average half of the ties to their left. Among those sets the generator takes the one with the smallest largest piece, each pair of ties sought within two units of its even place. Every piece has the structure's dummies at both ends, so a unit next to a tie sees a dummy as at the row ends. The dummies beside a tie are the device DUMT, which the schematic does not hold (below).

| structure | tie column spans | Via stacks |
|---|---|---|
| interdigitated pair | the row | one, at the row centre |
| centroid pair | each pair of rows, through the buses between them | one in each row |
| mirror | the mirror row, the buses and the cascode row, between the islands | one, in the mirror row |

A tie is 0.3 um wide (a contact with Cnt.c on both sides) and keeps 0.3 um from the device Activ on both sides. That covers Act.b, pSD.d beside an NMOS and pSD.d1 beside a PMOS. Where the cascode islands of a mirror reach past the ends of its mirror row, the gap grows by the overhang. Ties need fingers of at least 0.6 um, which leaves room for the Metal2 pad of the stack inside a row. A tie of one such row grows past it to 0.635 um or more, so that the pSD that Magic writes 30 nm around its tap holds the 0.25 um2 of pSD.k. Its Metal1 grows to the 0.4 um of M1.d where it holds a single contact, which also gives the Via1 of the stack its endcap (V1.c1).

## The distance model of auto

With `ties=auto` the generator takes the fewest ties for which a simple model puts every point of the active area within 19.8 um of a tie. In the model a piece of a row reaches the tie columns beside it, and a ring 1 um outside the variant's box, which is where our cells draw it. Each piece spans the rectangle of its row, so the worst point of a piece is where the distances to the two sides, and to the box top and bottom, are balanced. The model ignores ties of other rows and the diagonal, so it never reads below the true distance. The 0.2 um under the rule is how far the drawing may differ from the model. Every drawn variant records both figures (`planned` and `distance` under `ties` in its manifest), and the generator stops when they differ by more than 0.2 um.

## Check against our LU.b script and the kit deck

The figures come from `make test` on commit 6fedd94, and CI on 238f2f6 gave the same. The cells are edge_n_large and edge_p_large, each variant in a ring of its own 1 um from its box.

| variant | ties | model (um) | rules/lu_b.py (um) |
|---|---|---|---|
| centroid pair nmos 256/2, nf 32, 4 rows | 1, at the row centre | 13.380 | 13.380, the largest in edge_n_large |
| interdigitated pair nmos 20/1, nf 4 | 1, given | 4.940 | below 13.380 |
| mirror nmos 1:4:4, 40/2 under 40/1 | 2, around the reference unit | 12.700 | below 13.380 |
| input pair nmos 38.9/3.03, nf 4 | 0 | 11.645 | below 13.380 |
| input pair pmos 53.6/1.42, nf 8 | 0 | 8.620 | no N+ (LU.a is the deck's) |

By hand for the four-row pair: a piece of four units is 4 x 2 x (2 + 0.38) + 0.3 + 2 x (2 + 0.38) = 24.10 um long, with its dummies and end strips. The box reaches 1.36 um past the row end (the Metal2 stubs of the S links), so the ring stands at -2.36 um and the tie at 24.40 um. The worst point lies at 11.02 um, 13.38 um from both, which our script finds to the nanometre at its mirror image right of the tie.

Without the ties of the four-row pair and the mirror (a scratch copy of the same tree with `ties=0` on both, built and checked once outside CI), edge_p_large fails LU.a in signoff's drc at six places in those two variants. edge_n_large passes the kit deck but fails rules/lu_b.py at 21.58 um in the middle of the mirror. The deck passes an N+ piece of which any part lies within 20 um of a tie (runs/rule_points.md), so only our script sees the NMOS case.

## Views

The dummies beside ties (DUMT) depend on the tie plan, which only the layout path makes, so expand.tcl does not write them. `tiles/compare_views.tcl` leaves a DUMT out of the comparison when its drain, gate and source are one net, LVS drops it as a shorted dummy, and the matching check holds every piece of a row to equal dummies at both ends. A DUMT on more than one net is compared like any other device.

## Probe of tied variants

64 variants of pairs (both patterns, rows 2 and 4, dummies 0 to 2, ties 1 to 4 and auto) and mirrors (ratios 1,4,4, 2,1,1, 3,5, 1,2,2,2 and, for odd tie counts, 2,2, 4,4, 2,4,2, 2,2,2,2, with lc above and below l, diode none and reference) were drawn in scratch probe cells, each in a ring of its own, from lists picked with seed 7321. Seven further candidates were refused as having no placement that keeps the centroids. On commit 6c31f66 lvs, the ring check, LU.b, wide-metal spacing and the matching check passed on every variant. signoff's drc failed four interdigitated pairs with ties, all at fingers under 0.64 um: M1.d and V1.c1 at the tie's single contact, and pSD.k around an NMOS tap. The tie then spanned the row alone, 0.6 um, with one contact under 0.26 um of Metal1. With the repair above (tiles/ as in commit 499abed, copied into the probe) all 64 variants and the cases at the least finger passed drc and lvs. The least failing case is kept as pair 5 (x9, x10) of edge_n_large and edge_p_large, and tests/test_ties.tcl draws it at 0.6 um and 0.605 um.
