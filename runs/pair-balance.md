# Balance, area and wiring of the input pairs

pair_n_in and pair_p_in are drawn as common-centroid pairs: W = 8 um per side in four 2 um fingers, L = 1 um, two rows (A B over B A) with one dummy finger at each end of each row. The balance bench (`benches/pair_balance.py`) sums the capacitor lines of the extracted netlist on each drain and each gate and gives the difference of the two in percent of their mean. It also runs an AC analysis of the extracted cell with the devices biased (tail 0.5 V, gates 1.6 V, drains 2.0 V from the source rail) for the total capacitance of each net.

## Results

The wiring figures come from the extraction and are the same at every corner. The centroid rows are runs of `signoff run signoff/refdrv.toml` on commit 9191630, and the same figures came out again on commit 22e06dc.

| cell | C(DP) fF | C(DN) fF | drain % | C(INP) fF | C(INN) fF | gate % |
|---|---|---|---|---|---|---|
| pair_n_in, centroid | 4.1611 | 4.1609 | 0.0036 | 11.5415 | 11.5406 | 0.0075 |
| pair_p_in, centroid | 4.1682 | 4.1680 | 0.0036 | 10.9701 | 10.9694 | 0.0068 |
| pair_n_in, interdigitated, commit d3fc037 | 1.8931 | 1.8931 | 0.000 | 4.6510 | 4.6510 | 0.000 |
| pair_p_in, interdigitated, commit d3fc037 | 1.8941 | 1.8941 | 0.000 | 4.6545 | 4.6545 | 0.000 |
| pair_n_in, interdigitated, commit 9191630 | 2.2803 | 2.3611 | 3.48 | 5.5060 | 6.3948 | 14.94 |
| pair_n_in, interdigitated, commit 35dce17 | | | 24.93 | | | 6.5 |

The interdigitated rows come from the same project with the pattern of x1 in pair_n_in.sch and pair_p_in.sch set to `interdigitated rows=1`, built, checked in signoff's drc and lvs (both pass) and extracted with `signoff extract` in a scratch copy. On d3fc037 pair_n_in takes 123.31 um2 that way and pair_p_in 233.89 um2. pair_p_in gave 3.51 % and 14.93 % on 9191630. The last row is the bench on the extraction of 35dce17, which is kept as the fixture `tests/fixtures/pair_balance/pair_n_in.spice`.

A half turn about the centre of a centroid pair, with A and B exchanged, maps its gate straps and their links, its buses, its Metal3 joins and its source columns onto themselves. The units follow only from four units per row (ABBA over BAAB). pair_n_in and pair_p_in have two units per row (A B over B A), and there the half turn takes each unit of A onto the other unit of A. Its gate poly and drain contacts land on A's own shapes, and its drain columns and gate contacts on nothing, while the straps and buses go over to B. These pairs balance to a few parts in 10^5 all the same, because every strap and bus runs over the whole row. The crossings that the turn adds are the same kinds in the same numbers as those it takes away, and each device has one unit at each end of the pair. The half-turn tests in tests/test_structures.tcl record both cases.

The interdigitated row up to 9191630 had both gate straps below the single row and the buses DA, S and DB above. Its wire lengths, cuts and crossings were equal, but GA ran next to the diffusion and the ends of every column, and GB only next to GA and the ring, which left INN 0.9 fF above INP. The manifest now also records, for each net, the runs of its edges that face another net on the same layer within three least spaces (`facing`) and the overlap area of every crossing (`overlaps`). The equal-wiring tests compare both, and the manifest of the old row, kept in tests/cases/pair_balance/, fails them on five facing runs.

The row is now drawn so that the half turn about its centre, with A and B exchanged, maps it onto itself. The gates of A run up past the buses DA and S to the GA strap above, and those of B down past DB and S to the GB strap below. The dummies next to A are tied below and those next to B above. The cost is gate poly that runs 1.8 um past the diffusion to its strap instead of 0.92 um, and each gate crossing its own drain bus and one S bus.

## Pairs of the edge cells

The bench judges each pair of the edge cells on its own four nets (`benches/pair_balance.py CELL K`). It also prints each net's capacitance to nets outside the pair and the supplies, with the largest such neighbour. Figures of `make test` on commit 22e06dc, tt (the same at every corner). Rows balance_edge_* hold each at 2 %.

| cell | pair | drain % | gate % | largest outside coupling |
|---|---|---|---|---|
| edge_n | x2, least centroid pair | 0.0019 | 0.7375 | GB1 to S2, 0.039 fF |
| edge_n | x3, interdigitated nf 6 | 0.0149 | 1.4690 | GA2 to DB1, 0.005 fF |
| edge_n | x8, centroid, 4 rows | 0.0011 | 0.0230 | GB3 to a cascode node of x9, 0.025 fF |
| edge_p | x2, least centroid pair | 0.1020 | 0.6707 | GB1 to S2, 0.028 fF |
| edge_p | x3, interdigitated nf 6 | 0.0125 | 1.5974 | GB2 to GB1, 0.003 fF |
| edge_p | x8, centroid, 4 rows | 0.0231 | 0.0197 | GB3 to a cascode node of x9, 0.021 fF |
| edge_n_large | x1, 38.9 / 3.03 um | 0.0031 | 0.0172 | GB1 to S2, 0.007 fF |
| edge_n_large | x2, 256 / 2 um, 4 rows, 1 tie | 0.0012 | 0.0007 | DA2 to S1, 0.004 fF |
| edge_n_large | x3, interdigitated 20 / 1 um, 1 tie | 0.0020 | 0.0027 | none |
| edge_p_large | x1, 53.6 / 1.42 um | 0.0658 | 0.0470 | GB1 to S2, 0.015 fF |
| edge_p_large | x2, 256 / 2 um, 4 rows, 1 tie | 0.0104 | 0.0006 | DA2 to DB1, 0.007 fF |
| edge_p_large | x3, interdigitated 20 / 1 um, 1 tie | 0.0000 | 0.0179 | none |
| edge_n_large | x9, interdigitated 2.4 / 0.45 um, 1 tie | 0.0402 | 0.3819 | none |
| edge_p_large | x10, interdigitated 2.4 / 0.4 um, 1 tie | 0.0338 | 0.4302 | none |

The interdigitated pair x3 read 7.8 % (edge_n) and 8.4 % (edge_p) on its gates before the repair. In edge_n and edge_p it now reads 1.5 % and 1.6 %, while the same row in a ring of its own reads 0.000 % (pair_n_in above) and 0.003 % (edge_n_large). The rest comes from the placement, as for the least pair below: edge_n puts every variant's bottom 1 um above the ring, so GB runs 1 um from the ring's bottom side and GA, at the top of a short variant, far from the top side. Its coupling to the neighbouring variants is under 0.013 fF a net. In the large cells every variant stands in a ring of its own at equal margins, and their pairs read 0.07 % or less, but for the pair of 0.6 um fingers with a tie (pair 5, commit 499abed). Its nets differ only in their capacitance to VSS, 1.4726 fF on GB5 and 1.4647 fF on GA5 in edge_n_large, every other capacitor being equal to the aF. The one VSS metal that the half turn does not map onto itself is the B line of the tie, which the cell runs down to the ring below, past the end of the GB strap.

Wiring capacitance of the new variants, from the same run (sums of the capacitors on each net, fF):

| cell | pair | DA | DB | GA | GB |
|---|---|---|---|---|---|
| edge_n_large | x1 | 9.8092 | 9.8089 | 35.4082 | 35.4143 |
| edge_n_large | x2 | 69.3575 | 69.3583 | 157.3022 | 157.3033 |
| edge_n_large | x3 | 3.4797 | 3.4796 | 6.3182 | 6.3180 |
| edge_p_large | x1 | 11.5669 | 11.5592 | 29.3226 | 29.3364 |
| edge_p_large | x2 | 69.3812 | 69.3884 | 157.3131 | 157.3141 |
| edge_p_large | x3 | 3.4871 | 3.4871 | 6.3182 | 6.3193 |
| edge_n_large | x9 (commit 499abed) | 1.5920 | 1.5927 | 2.0644 | 2.0723 |
| edge_p_large | x10 (commit 499abed) | 1.5676 | 1.5682 | 1.9438 | 1.9522 |

## Least centroid pair of edge_n

x2 of edge_n is the least centroid pair: nf 4 of 0.3 um fingers at L = 0.45 um in two rows (A B over B A) without dummies, on the ports GA1, GB1, DA1, DB1 and S1. We extracted edge_n and then edge_p with `signoff extract signoff/refdrv.toml CELL` on commit ab6432c and summed their capacitor lines with `net_capacitances` and `mismatch` of benches/pair_balance.py, called by hand on GA1 and GB1, because the bench itself knows only the input pairs. The gates of edge_n read 0.691 % apart and the drains 0.035 %. edge_p gives 0.648 % and 0.126 % and was not taken apart further.

| net faced | GA1 (aF) | GB1 (aF) |
|---|---|---|
| the other gate | 2000.28 | 2000.28 |
| VSS (ring and substrate) | 1100.85 | 1118.03 |
| S1 | 966.74 | 966.74 |
| own drain | 136.43 | 136.43 |
| other drain | 80.33 | 80.33 |
| D0 of x1 | 25.39 | 0 |
| G0 of x1 | 2.41 | 2.75 |
| S2 of x3 | 0 | 31.44 |
| GA2 and GB2 of x3 | 0 | 6.32 |
| total | 4312.43 | 4342.32 |

To find the cause we wrote GDS from scratch copies of edge_n with instances deleted (with their port pads) or pieces of the ring cut out, flattened it in KLayout and extracted it with the commands of signoff's extraction (`ext2spice lvs`, `cthresh 0`, no resistance). The copies were not kept.

| layout | GA1 (fF) | GB1 (fF) | GB1 - GA1 (aF) | gate % |
|---|---|---|---|---|
| the pair variant alone | 4.3210 | 4.3210 | 0.00 | 0.000 |
| the variant in a ring of its own, 1 um from every side | 4.3829 | 4.3821 | -0.75 | 0.017 |
| edge_n with the ring only | 4.3138 | 4.3459 | 32.08 | 0.741 |
| the same, bottom side of the ring cut out for 20 um from its left corner | 4.3110 | 4.3206 | 9.67 | 0.224 |
| the same, left side cut out as well | 4.3172 | 4.3207 | 3.52 | 0.082 |
| the same, top side cut out for 20 um as well | 4.3210 | 4.3210 | 0.00 | 0.000 |
| edge_n with the ring and x1 | 4.3124 | 4.3459 | 33.45 | 0.773 |
| edge_n with the ring and x3 | 4.3138 | 4.3423 | 28.52 | 0.659 |
| edge_n as built | 4.3124 | 4.3423 | 29.89 | 0.691 |

The difference comes from where edge_n places the pair in its ring, and not from the generator:

- edge_n puts the bottoms of all variants 1 um above the ring. The bottom side of the ring (VSS Metal1 over the p+ tap) then runs 1.02 um under the outer GB strap of the lower row, which is the lowest Metal1 of the pair and 4.02 um long. That side adds 25.3 aF to GB1 and 2.8 aF to GA1.
- The top side of the ring stands 6.65 um above the outer GA strap of the upper row, and its left side 4.33 um from the GA link column. In Magic's extraction these take 3.8 and 6.2 aF off GA1.
- The neighbours 2 um away, x1 beside the GA link column and x3 beside the GB link column, mostly turn capacitance to VSS into coupling. x1 takes 29.2 aF of GA1 to VSS and gives 27.8 aF to D0 and G0, x3 takes 41.3 aF of GB1 and gives 37.8 aF to S2, GA2 and GB2. Together they change the difference by -2.2 aF.

Since the variant balances to 0.017 % in a ring of its own, there is nothing to repair in agora::pair for this figure. The rows balance_edge_n1 and balance_edge_p1 judge the cell's placement as much as the generator, and hold with 1.3 % to spare.

## Drain capacitance by hand

DP of pair_n_in at tt, from the drawn junctions of its four fingers and the sg13_hv_nmos parameters in `sg13g2_moshv_parm.lib`. Magic writes ad = 0.38p (0.38 um2) and pd = 2.38u per finger. With swjuncap = 3 the gate edge (W = 2 um per finger) is taken off the perimeter, so the four fingers hold 1.52 um2 of bottom area, 1.52 um of STI edge and 8 um of gate edge. At 2.0 V of reverse bias:

| part | zero-bias value | bias factor (1 + V/vbir)^-p | capacitance fF |
|---|---|---|---|
| bottom, 1.52 um2 | cjorbot 0.8586 fF/um2 | 0.699 (vbirbot 0.744, pbot 0.274) | 0.912 |
| STI edge, 1.52 um | cjorsti 0.0246 fF/um | 0.874 (vbirsti 1.597, psti 0.166) | 0.033 |
| gate edge, 8 um | cjorgat 0.0138 fF/um | 0.817 (vbirgat 0.663, pgat 0.145) | 0.091 |
| gate-drain overlap, 8 um | 3.9 e0 / toxovo 7.43 nm x lov 63.9 nm = 0.297 fF/um | none taken | 2.376 |
| wiring, from the netlist | | | 4.161 |
| total | | | 7.57 |

The bench gives 6.94 fF for DP at tt. The hand figure is 9 % high, most likely because the overlap was taken at its full oxide value while PSP lets it fall with the drain 0.4 V above the gate. Counting either the junction or the overlap twice would put the hand figure near 8.6 or 9.9 fF, and leaving out the devices would give 4.2 fF.

## Area and wiring against the hand-wired pair

| layout | area um2 | wiring capacitance fF |
|---|---|---|
| kit device generators, hand-placed buses, p+ ring (figures as given in the issue, not rerun) | 101.66 | 8.31 |
| agora interdigitated pair_n_in before this change (issue figures) | 149.59 | 11.87 |
| agora interdigitated pair_n_in, commit 35dce17 (sum of its extracted capacitors) | | 11.65 |
| agora interdigitated pair_n_in, commit 9191630, scratch copy | 107.49 | 16.18 |
| agora centroid pair_n_in, commit 9191630 | 124.68 | 26.41 |

Area taken back in the generators: the ring keeps 0.25 um from the pair (was 1.0 um), which is the 0.22 um of M1.e between the 0.5 um ring and the gate links plus a grid step. Metal2 buses sit at a 0.51 um pitch (0.3 um bus and the 0.21 um of M2.b, was 0.56 um), and the pair's first bus starts 0.15 um above the diffusion (was 0.6 um), which Metal2 allows over the Metal1 of the dummy gates. The gate rows keep their 0.44 um pitch, which is a 0.26 um strap and the 0.18 um of M1.b.

The centroid pair is larger than the hand-wired single row because two rows need two gate regions and five buses between them. Its wiring capacitance is higher mainly on the gates (11.5 fF each against 5.5 to 6.4 fF for the single row), because every row carries both gate straps over its full width so that each crosses the other net's poly alike. In a build with each strap trimmed to its own gates the gate-to-gate coupling fell from 4.45 to 1.33 fF, but INP and INN came out 4.2 % apart, so the full straps were kept.
