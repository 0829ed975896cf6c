# Balance, area and wiring of the input pairs

pair_n_in and pair_p_in are drawn as common-centroid pairs: W = 8 um per side in four 2 um fingers, L = 1 um, two rows (A B over B A) with one dummy finger at each end of each row. The balance bench (`benches/pair_balance.py`) sums the capacitor lines of the extracted netlist on each drain and each gate and gives the difference of the two in percent of their mean. It also runs an AC analysis of the extracted cell with the devices biased (tail 0.5 V, gates 1.6 V, drains 2.0 V from the source rail) for the total capacitance of each net.

## Results

Runs of `signoff run signoff/refdrv.toml` on commit 9191630. The wiring figures come from the extraction and are the same at every corner.

| cell | C(DP) fF | C(DN) fF | drain % | C(INP) fF | C(INN) fF | gate % |
|---|---|---|---|---|---|---|
| pair_n_in, centroid | 4.1611 | 4.1609 | 0.0036 | 11.5415 | 11.5406 | 0.0075 |
| pair_p_in, centroid | 4.1682 | 4.1680 | 0.0036 | 10.9701 | 10.9694 | 0.0068 |
| pair_n_in, interdigitated, this generator | 2.2803 | 2.3611 | 3.48 | 5.5060 | 6.3948 | 14.94 |
| pair_n_in, interdigitated, commit 35dce17 | | | 24.93 | | | 6.5 |

The interdigitated rows come from the same project with the pattern of x1 in pair_n_in.sch set to `interdigitated rows=1`, built and extracted in a scratch copy. pair_p_in gives 3.51 % and 14.93 % there. The last row is the bench on the extraction of 35dce17, which is kept as the fixture `tests/fixtures/pair_balance/pair_n_in.spice`.

A half turn about the centre of a centroid pair, with A and B exchanged, maps its gate straps and their links, its buses, its Metal3 joins and its source columns onto themselves. The units follow only from four units per row (ABBA over BAAB). pair_n_in and pair_p_in have two units per row (A B over B A), and there the half turn takes each unit of A onto the other unit of A. Its gate poly and drain contacts land on A's own shapes, and its drain columns and gate contacts on nothing, while the straps and buses go over to B. These pairs balance to a few parts in 10^5 all the same, because every strap and bus runs over the whole row. The crossings that the turn adds are the same kinds in the same numbers as those it takes away, and each device has one unit at each end of the pair. The half-turn tests in tests/test_structures.tcl record both cases. The interdigitated row cannot be balanced by symmetry, since both gate straps lie below the single row. Its wire lengths, cuts and crossings are equal (tests/test_structures.tcl checks them), but GB runs next to the ring and GA next to the diffusion, which leaves INN 0.9 fF above INP. Putting the S bus between the DA and DB buses brought the drains from 24.6 % to 3.5 % in the scratch copy, because each drain bus then has one neighbour.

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

Since the variant balances to 0.017 % in a ring of its own, issue 16 has nothing to repair in agora::pair for this figure. A balance row on edge_n or edge_p would judge the cell's placement. For such a row to judge the generator, the least pair must see the same surroundings after a half turn, for example a ring of its own at equal margins.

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
