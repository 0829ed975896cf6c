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

The centroid pair balances to a few parts in 10^5 because its layout maps onto itself when it is turned by 180 degrees with A and B exchanged. The interdigitated row cannot be balanced that way, since both gate straps lie below the single row. Its wire lengths, cuts and crossings are equal (tests/test_structures.tcl checks them), but GB runs next to the ring and GA next to the diffusion, which leaves INN 0.9 fF above INP. Putting the S bus between the DA and DB buses brought the drains from 24.6 % to 3.5 % in the scratch copy, because each drain bus then has one neighbour.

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
