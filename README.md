# agora-tiles

agora-tiles is a Tcl library of Magic generators for matched sg13_hv_nmos and sg13_hv_pmos structures, guard rings, cap_cmim unit arrays and shielded routes on IHP SG13G2. With it we build the reference driver of a 10-bit SAR ADC (VREFT = 1.35 V, VREFB = 0.45 V) and its 512-unit CDAC, after "A 10-bit 10-MS/s SAR ADC with a Reference Driver" (reference generator section), moved to 3.3 V thick-oxide devices.

## Set-up

Two commands, from the repository root:

```
make        # builds every layout and netlist into build/
make test   # unit tests, the ring, LU.b, wide-metal and matching checks, then signoff on what make built, then signoff/pending
```

`make test` needs `signoff`, the sign-off command installed on the machine. Its last line is the verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending, which `make test` prints after the run.

The other tools are the machine's own: Magic, xschem, netgen, KLayout, ngspice and the ihp-sg13g2 kit under `$PDK_ROOT`. PDK_ROOT must be set to the folder that holds ihp-sg13g2 (on our machines `export PDK_ROOT=/opt/pdk`). `.ci/run` stops with that advice when it is unset. It installs make, tcl and rsync from Debian where they are missing, makes an empty HOME of its own and calls `make test` with it. The MIM uniformity check and the benches run under the Python named by PYTHON_EXE, which must have the klayout module (on our machines `/opt/eda/bin/python3`). No pip package is used yet.

## How a cell is built

Every cell has an xschem schematic and a Magic layout script in `cells/NAME/`. The schematic places agora symbols (`tiles/xschem/agora_*.sym`) whose attributes are the generator parameters. Two paths start from these attributes:

- `tiles/xschem/expand.tcl` turns each agora instance of the xschem netlist into kit device lines. This netlist is the LVS reference. The script refuses attributes that no generator could draw, such as an odd nf for a pair, an l below the kit minimum or a finger too narrow for its contact. It keeps its own copy of these limits, apart from the drawing package.
- The layout script reads the same attributes from the schematic and calls the generators in `tiles/agora/`. Each generator draws a variant cell in `build/tiles/` and writes its subcircuit, counted from the fingers it painted, and a manifest beside it.

The schematic reader (`tiles/agora/schematic.tcl`) reads xschem's own record and property syntax, so attribute blocks may span lines and quoted values may hold spaces. On the layout path every attribute that the symbol's netlist format uses must be set in the schematic, because xschem would otherwise fill it from the template and the layout could differ from the netlist. Attributes that are neither generator parameters nor xschem's own are refused, and so are `spice_ignore` and `lvs_ignore`, which would take the device out of the LVS reference. A generator parameter left out of a direct Tcl call takes the default from the template of its symbol, which is the one list of defaults.

The manifest of a pair records the finger order and the net of every strip. `agora::matching` reads it and reports any difference in how A and B are placed: the fingers at each distance from the row ends, the S-D and D-S fingers, and the dummies at the two ends. `agora::mirror_matching` reads the unit centroids of a mirror and reports every branch whose centroid lies further from the row centre than its unit count allows (below). `make matching` runs both on every pair and mirror that a cell places, and tests/test_matching.tcl runs them on hand-made manifests and on drawn pairs and mirrors of both types.

The manifests of pairs and mirrors also hold the centroid of every device from its painted fingers (`centroids`, um), the wire length per layer and the contacts and vias of every net (`nets`), for every net the shapes of other nets that it crosses on another layer (`crossings`) and the overlap area of each crossing (`overlaps`, um2), and the runs of its edges that face another net on the same layer within three least spaces (`facing`, by net, layer and space). Capacitance follows the last two, which lengths and counts alone do not fix. Two nets that touch on one layer stop the generator. A pair or mirror also records its inner ties (`ties`, below).

`tiles/compare_views.tcl` fails the build when a drawn variant's subcircuit differs in model, W, L or finger count from the lines that expand.tcl wrote for its agora instance, or when an agora instance has no variant or a variant has no agora instance. Kit devices and subcells outside the agora instances are left to LVS, which signoff runs on the extracted layout against the schematic netlist. The dummies beside inner ties (DUMT) are left out of the comparison when their drain, gate and source are one net, because their number follows the tie plan, which only the layout path makes. LVS drops them as shorted dummies, and the matching check holds every piece of a row to equal dummies at both ends.

| generator | draws | parameters (lengths in um) |
|---|---|---|
| `agora::device` | one HV device, fingers strapped | type, w, l, nf, sensitive |
| `agora::pair` | two devices of units around their drains with a common source, dummy fingers at both ends of every row tied to the source; pattern centroid (the default) stacks rows ABBA... over BAAB..., pattern interdigitated draws one row ABAB... | type, w, l, nf (fingers per device), pattern, rows, dummies, sensitive, ties (auto or a count) |
| `agora::mirror` | cascoded mirror: units of every branch interleaved on one row, their cascodes above in the same order, dummies at both ends of both rows, the reference diode-connected or not | type, w, l, wc, lc, ratio (unit counts, reference first), dummies, sensitive, diode (none or reference), ties (auto or a count) |
| `agora::ring` | substrate ring (HV p+ tap) or n-well ring (HV n+ tap in an n-well that covers the box); a box under the Act.b width or the Act.e hole area, or for a substrate ring the pSD.l hole area, is refused | kind, box, width, net |
| `agora::route` | straight signal on Metal2 to Metal5 or TopMetal1 between two side shields of its layer, with optional shield planes on the layers below and above; the shields are joined by a row of vias under each side shield, or without planes by straps on the layer below at both ends; spacing and shield width default to the least that the layer, the wide-line rules and the vias allow | layer, width, length, spacing, shield_width, below, above, shield_net, direction |
| `agora::mimarray` | cap_cmim units in common-centroid groups with rings of dummy units; TOP on TopMetal1 strips and TopMetal2 spines, one Metal2 bus per group under a Metal4 shield on the dummy net; a unit under MIM.a or MIM.f or over MIM.g is refused, and so are the sizes below that the shield cannot take | w, l, groups, dummy, rings, pitch (auto, or x,y) |

A centroid pair has an even number of rows, and nf must be a multiple of 2 x rows so that each row holds whole units of both devices. Each pair of rows puts A and B on the same centroid in x and in y. The gates of a row are strapped below it (lower row of a pair) or above it (upper row), each gate net on a strap over the whole row, and every gate's poly runs out to the far strap. The GA straps are joined on the left and the GB straps on the right. Between the two rows lie five Metal2 buses, DA and DB of the lower row, S, and DA and DB of the upper row, and each drain's two buses are joined on Metal3. Stacked pairs of rows join their buses on Metal3 outside the gate links. The interdigitated pattern is one row, drawn so that a half turn about its centre with A and B exchanged maps it onto itself. The gates of A run up past the buses DA and S to the GA strap above the row, and those of B down past DB and S to the GB strap below it. The dummies next to A are tied below and those next to B above. The pattern is refused with fewer than two units per device (nf under 4), where it would draw the devices side by side. In both patterns A and B have equal wire lengths, contacts, vias, crossings, overlap areas and facing runs, and runs/pair-balance.md gives the capacitance figures. The x centroids of an interdigitated pair lie one unit pitch apart, as its pattern gives.

## Inner ties

A pair or mirror large in both directions leaves the middle of its active area more than the 20 um of LU.a and LU.b from the ring around it. `ties` adds columns of taps inside the structure (p+ for NMOS, n+ in the n-well for PMOS) that split every finger row at unit boundaries. The boundaries come in pairs about the row centre, and the centre itself for an odd count, and a set is taken only if every device or mirror branch keeps its centroid. Every piece of a row has the structure's dummies at both ends, those beside a tie being the device DUMT. Each tie has contacts under Metal1 over its length and a B line on Metal3 across the variant, the pin B, which the cell runs to its ring with `agora::ties_down`.

With `ties=auto` (the template's default) the generator takes the fewest ties for which every point of the active area lies within 19.8 um of a tie or of a ring 1 um outside the variant's box, where our cells draw their rings. A variant placed further from its ring must be given its ties or a closer ring. A given count is drawn as asked, or refused where no placement keeps the centroids (an odd count on a row of an odd number of units). Ties need fingers of at least 0.6 um. A tie as short as such a row grows past it to the pSD area of pSD.k, and its Metal1 to the area of M1.d. The manifest records the count, the boundaries, the tie boxes, the B lines and the model's distance from the plan and from the drawing (`ties`), and the variant's name ends in `_t` and the count. runs/ties.md gives the placement, the model and its check against rules/lu_b.py and the kit deck. The plan's input pairs need no ties. The edge cells edge_n_large and edge_p_large hold a four-row pair and a mirror that do.

A mirror unit is two fingers of w/2 around its own drain. Its cascode, two fingers of wc/2, stands on its own island above it, and the mirror drain meets the cascode sources on a Metal1 jog, so each unit is a series stack of its own, which is also how expand.tcl writes it. The units go out from the row centre: mirrored pairs of positions go to one branch, the odd units take the centre and the innermost pairs, and the rest follow in turn, so an even branch sits on the row centre. Two branches of equal count (twins, such as OUT1 and OUT2 of a 1:4:4 mirror) then split their pairs, one position of each pair to each twin, with the sides chosen so that both keep their centroids where whole pairs would leave them. Each twin is then the mirror image of the other, so their drain buses have the same length and cross as many columns of each kind. Where no such split exists (2:2, 1:6:6) the twins keep whole pairs and their buses differ in length. Last, two odd branches of three units or more that are still off the centre trade their positions in two pairs on one side (1:3:5 and 1:5:5 need this). The manifest holds the order and each branch's centroid offset in finger pitches. The source bus lies next to the mirror row and one drain bus per branch between it and the cascode row, the buses of branches without a twin lowest and each pair of twins on neighbouring levels above them. The cascode row stands high enough that its gate poly ends above the top bus. G is strapped below and GC above. Dummies of the mirror row are tied to S and those of the cascode row to GC. With diode reference the reference drain is joined to G on Metal3, and the symbol's D bus must carry the G net first. The symbol agora_mirror has the pins S, G, GC, D (a bus label with one net per branch) and B.

The least centroid offset of a mirror branch is 0 for an even count. For an odd count k it is 0 on a row of odd length and 1/k finger pitch on an even row, where every position lies an odd number of finger pitches from the centre. Branches of one unit take the positions nearest the centre in turn (0, 2, 2, 4 ... finger pitches on an odd row, 1, 1, 3, 3 ... on an even one). `agora::mirror_matching` holds every branch to these figures within 0.001 finger pitch. Where the single units cannot balance each other (1:1:3 and 1:1:1:3, for example) the figures cannot all be met at once, and the check fails every placement of that ratio. The generator meets them for every ratio of two or three branches up to 8 units each except 1:1:k with k odd and above 1 (in any order), which tests/test_matching.tcl runs through.

A route is drawn along x from its origin (or along y with direction vertical): the lower shield, the signal and the upper shield, and under or over them planes as wide as the three. The vias of the shield net sit in slots of one via pitch along each side shield, alternating between the two planes when both are drawn, so no two vias stack. The pitch is the via's size with its space or with its end margins, whichever is larger (0.41 um for Via1 to Via4, 1.26 um for TopVia1 and 1.96 um for TopVia2), and a route shorter than one pitch (two with both planes) is refused, as are a plane below Metal1 or above TopMetal2, a signal or shield under the layer's least width, a spacing under the least space beside the wider of the two lines (Mn.e and Mn.f over the route's length), a length that leaves a line under the least area, planes wider than the 30 um of Slt.c, and end straps closer than the least space of their layer. Its manifest holds the drawn length, spacing and shield width, the figures it moves (`moves`) and `estimate`, the capacitance of the signal to the shield net in fF from the nominal sidewall, overlap and fringe values of the kit's Magic extraction rules. The symbol agora_route has the pins SIG and SHIELD, and expand.tcl writes only a comment for it, so the route adds no element to a schematic simulation and LVS sees the signal and the shield as plain nets. Its capacitance is read from the extracted netlist, which is the figure that the route bench prints.

A MIM array has as many rows as possible up to the square root of the unit count that divide it. Groups large enough take whole pairs of columns, mirrored about the centre and interleaved outwards, and the rest fill the centre columns in point-symmetric pairs. The centroid of a group of even size is the array centre, that of an odd group of three or more units lies within half a pitch of it, and groups of one unit take the positions next to the centre. A list that the placement cannot hold to this is refused. Examples are more groups of one unit than there are positions next to the centre, and the groups 3, 3, 3, 3, 1, whose 13 units make one row in which the outer groups of three sit two thirds of a pitch off.

The Metal4 shield has a hole under every plate. Each group in a column has its own Metal3 track under the plates, at a pitch of 0.41 um, and the holes for these tracks must fit within the Metal5 plate of w + 1.2 um. A plate therefore holds (w + 0.83 um) / 0.41 um tracks, rounded down, and a list whose placement puts more groups in one column is refused. cdac_side has five groups in each centre column, the most that its 1.6 um unit allows. In an array without dummies the holes of the outer columns come close to the side of the shield, and a hole that would leave less than the 0.2 um of M4.a there is opened through the side. To keep its solid parts within Slt.c, the generator refuses units wider than 20 um, pitches that leave more than 29.5 um of shield between holes (an l above 28.39 um at the automatic pitch) and more than 40 groups.

The manifest holds the placement map, the centroids and the pitch. The symbol agora_mimarray has the pins TOP, BOT and DUM, where BOT takes a bus label with one net per group in order, and expand.tcl writes one cap_cmim line per unit and per dummy, top plate first. expand.tcl runs the same placement and refuses the same lists, with its own copy of the track sizes. It does not check the Slt.c limits of the shield, which only the layout path refuses.

## Cells

| cell | contents | ports | LU.b (um) | wide-metal space (um) |
|---|---|---|---|---|
| pair_n_in | NMOS input pair of buf_n, W = 8 um in 4 fingers per side, L = 1 um, common centroid in two rows with one dummy at each row end, in a substrate ring; 124.68 um2 | INP INN DP DN TAIL VSS | 3.170 | 0.250 (M1.e) |
| pair_p_in | PMOS input pair of buf_p, same sizes and pattern, in an n-well ring and a substrate ring; 222.07 um2 | INP INN DP DN TAIL VDD VSS | no N+ | 0.270 (M1.e) |
| mirror_n_bias | NMOS cascoded mirror 1:4:4, units 4 um x 2 um under cascodes 4 um x 1 um, reference diode-connected, one dummy at each row end, in a substrate ring; 498.40 um2 | IREF OUT1 OUT2 VCASC VSS | 2.880 | 0.320 (M1.e) |
| mirror_p_bias | PMOS cascoded mirror 1:4:4, units 8 um x 2 um under cascodes 8 um x 1 um, reference diode-connected, in an n-well ring and a substrate ring; 969.22 um2 | IREF OUT1 OUT2 VCASC VDD VSS | no N+ | none |
| edge_n | edge variants for signoff's drc: an NMOS device with nf 1 and W = 0.3 um, the least centroid pair (nf 4 of 0.3 um fingers, no dummies), an interdigitated pair with nf 6 and 2 dummies, a centroid pair of four rows with 2 dummies, a 2:1:1 mirror of the least unit without dummies or diode, a 3:5 diode mirror whose 3 um cascodes set the unit pitch, with 2 dummies, all at L = 0.45 um in a substrate ring, and substrate rings around the least holes (0.21 x 0.715, 0.43 x 0.43 and 0.56 x 0.56 um); 2,089.9 um2 | D0 G0 S0 DA1 DB1 GA1 GB1 S1 DA2 DB2 GA2 GB2 S2 GA3 GB3 DA3 DB3 S3 G4 C4 S4 D4A D4B D4C G5 C5 S5 D5B VSS | 5.520 | none |
| edge_p | the same in PMOS at L = 0.4 um, in an n-well ring and a substrate ring, and n-well rings around the least holes (0.21 x 0.715 and 0.435 x 0.435 um); 2,679.3 um2 | D0 G0 S0 DA1 DB1 GA1 GB1 S1 DA2 DB2 GA2 GB2 S2 GA3 GB3 DA3 DB3 S3 G4 C4 S4 D4A D4B D4C G5 C5 S5 D5B VDD VSS | no N+ | none |
| edge_mim | edge variants of the MIM array for signoff's drc: the least unit (1.14 um x 1.145 um) in groups 2, 1, 1 with two rings of dummies, four 1.6 um units without dummies, a 5 um x 3 um unit in the odd groups 5, 3, 1 at a given pitch of 7 um x 6 um, a 1.14 um x 10 um unit in one row of seven, one unit of the widest size (20 um x 20 um), the tallest unit at the automatic pitch (1.14 um x 28.39 um) with two rings, and the widest column pitch (30.28 um) | T1 A1 B1 C1 T2 A2 T3 A3 B3 C3 T4 A4 B4 C4 D4 T5 A5 T6 A6 B6 C6 D6 T7 A7 B7 C7 VSS | no N+ | 0.240 (M5.e), 0.600 (M5.f) |
| edge_mim_bare | MIM arrays without dummies for signoff's drc, whose outer columns have track holes within 0.2 um of the side of the shield: groups 13, 11, 9, 6, 6, 6, 3, 1 of 1.52 um x 1.435 um and of 1.6 um x 1.435 um units, groups 12, 6, 3, 3 of 1.2 um units, groups 9, 7, 5, 3 and groups 11, 6, 10, 3, 2, 11, 6 (full outer columns on both sides) of the least unit, and groups 2, 10, 7, 9, 10, 9, 9 of 1.635 um x 1.6 um units, where the hole came 5 nm from the side; 7,396.2 um2 | T1 A1 to H1, T2 A2 to H2, T3 A3 to D3, T4 A4 to D4, T5 A5 to G5, T6 A6 to G6, VSS | no N+ | 0.240 (M5.e) |
| edge_n_large | variants at the driver's sizes for signoff's drc, each in a substrate ring of its own 1 um from its box: the NMOS input pair at the plan's size (38.9 um / 3.03 um, nf 4, two rows, no ties needed), a four-row centroid pair of 256 um / 2 um (nf 32) with one tie column, an interdigitated pair of 20 um / 1 um (nf 4) with one tie, a 1:4:4 diode mirror of 40 um / 2 um units under 40 um / 1 um cascodes with two ties around the reference, all with one dummy at each piece end, and an interdigitated pair of the least fingers that take ties (2.4 um / 0.45 um, nf 4, 0.6 um fingers, no dummies) with one tie, all sensitive; 8,665.9 um2, wiring 759.33 fF | GA1 GB1 DA1 DB1 S1 GA2 GB2 DA2 DB2 S2 GA3 GB3 DA3 DB3 S3 G4 C4 S4 D4B D4C GA5 GB5 DA5 DB5 S5 VSS | 13.380 | none |
| edge_p_large | the same in PMOS, with the PMOS input pair at the plan's size (53.6 um / 1.42 um, nf 8), each variant in an n-well ring of its own, the n-wells merged, and one substrate ring around them; 9,387.5 um2, wiring 757.60 fF | GA1 GB1 DA1 DB1 S1 GA2 GB2 DA2 DB2 S2 GA3 GB3 DA3 DB3 S3 G4 C4 S4 D4B D4C GA5 GB5 DA5 DB5 S5 VDD VSS | no N+ | none |
| sense_route | a 200 um Metal3 signal of 0.5 um between side shields over a Metal2 plane, shield on VSS, and an unshielded Metal3 wire AGG of the same size outside the upper shield at 0.24 um; SIG ends 3 um past the route on the gate of an NMOS of 1 um / 0.45 um tied as a gate capacitor to a substrate ring on VSS, so the cell holds a device for LVS; 1,030.9 um2; SIG to AGG 0 fF in Magic's extraction, which sees no coupling across a shield, SIG to VSS 87.00 fF | SIG AGG VSS | 0.915 | 0.240 (M3.e) |
| open_route | SIG, AGG and the load of sense_route at the same places, without shields and plane; 1,030.9 um2; SIG to AGG 11.78 fF | SIG AGG VSS | 0.915 | 0.370 (M1.e) |
| edge_route | edge variants of the route for signoff's drc: a Metal2 route over Metal1 at the least length, a Metal3 route joined by end straps only, Metal3 signals of 0.39 um and 0.395 um, a 12 um Metal4 signal, a Metal4 plane of 30 um, a Metal5 route between two planes and a vertical TopMetal1 route between Metal5 and TopMetal2 planes, with an NMOS in a substrate ring; 4,843.8 um2 | SIG1 to SIG8 D0 G0 S0 VSS | 0.915 | 0.240 (M3.e, M5.e), 0.600 (M4.f) |
| cdac_side | one side of the CDAC, capacitors only: 512 units of cap_cmim, 1.6 um x 1.6 um at a pitch of 3.4 um x 3.74 um, in groups of 256 to 1 and 1 (B256 to B1X), 16 rows of 32 with one ring of 100 dummies on VSS; 126.8 um x 74.0 um, 9,383.6 um2 | TOP B256 B128 B64 B32 B16 B8 B4 B2 B1 B1X VSS | no N+ | 0.240 (M5.e) |

Areas are signoff's figures on commit 9191630, those of the two bias mirrors on commit 7657d09, and those of the route cells and the route figures on commit 82b1127 (`make test`, every corner, as the extraction does not change with it). The areas, wiring and last two columns of edge_n_large and edge_p_large are the figures of `make test` on commit 499abed. The area and the last two columns of edge_mim_bare come from the same steps as `make test` (with `-j2` and `signoff run -j 2`) on commit 4960f5e. The last two columns of the other cells are the figures of `make test` on commit 6ead692, the same for the two bias mirrors on commit 7657d09: the largest distance from N+ Activ outside NWell to a substrate tie (no N+ where the cell has none outside NWell), and the smallest space beside a wide line where a wide-metal rule applies, with the rule (none where no such space lies within twice the rule). The centroids from the manifests, in the variants' own coordinates, are:

| cell | variant | centroids |
|---|---|---|
| pair_n_in, pair_p_in | centroid pair | A and B both at (4.290, 4.400) um, offset 0 |
| pair_n_in, interdigitated (scratch copy, commit d3fc037) | one row ABAB | A at 5.670 um and B at 8.430 um in x, one unit pitch apart, both at the row's height |
| mirror_n_bias, mirror_p_bias | order 1 2 2 1 0 2 1 1 2 | offsets of branches 0, 1 and 2: 0, 0 and 0 finger pitches (unit pitch 4.76 um) |
| edge_n, edge_p | 2:1:1 mirror, order 0 1 2 0 | offsets 0, -1 and +1 finger pitches |
| edge_n, edge_p | 3:5 mirror, order 1 0 1 0 1 1 0 1 | offsets -0.3333 and +0.2 finger pitches |

The rings around the least holes in edge_n and edge_p are separate pieces of VSS or VDD, each with its own label, and signoff takes them as joined by the level above (`joined` in signoff/refdrv.toml). The seven arrays of edge_mim, the six of edge_mim_bare and the shields of the eight routes of edge_route are apart in the same way.

The bench cdac_ratio (`benches/cdac_ratio.py`) reads the extracted netlist of cdac_side and prints each group's capacitance to TOP, the unit capacitance and the worst deviation of a group from its binary weight, in LSB of the mean of B1 and B1X. Its row asks for at most 0.25 LSB at every corner. The figures, a hand calculation of the unit and a second simulation are in runs/cdac-side.md. `make` also writes the GDS of cdac_side and runs `rules/mim_uniformity.py` on it, which fails when any MIM shape of the flattened cell differs from the unit's drawn size and prints the worst one with its position.

The route bench (`benches/route.py`) sums the capacitors between SIG and AGG and between SIG and VSS in the extracted netlist of sense_route (bench route) and of open_route (bench route_open). The row route_coupling asks for at most 0.2 fF (1 aF per um) from SIG to AGG in sense_route, and the stretch row route_open_coupling prints the same figure without shields, so what the shields buy stays on record. The extraction is one for all corners, so both benches run with `no_corners`. Magic couples wires on one layer only through facing edges, so with a shield between them SIG and AGG get no capacitor, and the row reads 0 fF. runs/route.md compares the signal-to-shield figure with the manifest's estimate (87.00 fF against 103.83 fF) and the open_route coupling with the kit's sidewall value by hand (11.78 fF against 11.87 fF).

The mirror bench (`benches/mirror.py`) puts 5 uA into IREF of the extracted mirror_n_bias or mirror_p_bias, holds the outputs at VDD/2 and VCASC 0.5 V beyond the gate, and prints each output current and its error against the ratio in the schematic. Both mirrors are extracted with wire resistance (parasitics "rc"), so the resistance of the source and drain buses reaches the figure. Its rows ask for at most 0.5 % at every corner (runs/mirror.md). It also prints the signed error of the output with the larger error (`err_signed_pct`, the first output on a tie), which the rows match_mirror_n and match_mirror_p hold within -3.0 % to 3.0 % at three sigma. The balance bench (`benches/pair_balance.py`) sums the extracted capacitors on DP and DN and on INP and INN of pair_n_in and pair_p_in and prints each difference in percent of the mean, with rows of at most 2 % (runs/pair-balance.md). With a cell and a pair number (`edge_n 2`) it judges a pair of an edge cell on its own nets DA<k>, DB<k>, GA<k> and GB<k>, and prints each net's capacitance to nets outside the pair and the supplies, with the largest such neighbour on a line of its own. Rows balance_edge_* hold every pair of edge_n, edge_p, edge_n_large and edge_p_large to 2 %.

The offset bench (`benches/pair_offset.py`) feeds pair_n_in or pair_p_in with 20 uA into TAIL, loads its drains with two equal resistors and closes a loop from V(DP) - V(DN) onto the input difference around the common mode of its buffer (1.35 V for pair_n_in, 0.45 V for pair_p_in). It prints the input difference V(INP) - V(INN) that balances the drains (`offset_mv`) with the operating point of each side, and fails when the output left at the offset exceeds 1 uV at the input or a drain falls short of its gate. The rows match_pair_n_offset and match_pair_p_offset hold the offset within -3 mV to 3 mV at three sigma. All four match_ rows are judged by signoff on 30 fixed-seed mismatch samples at tt. runs/mismatch.md gives the figures and compares them with a Pelgrom figure from the kit's mismatch parameters (`runs/pelgrom.py`).

## Ring check

`rules/ring_check.py` (run by PYTHON_EXE as `make rings`, and by `make test` before signoff) reads the GDS of every cell, its `.variants` file and the manifests of its variants. Each device tagged sensitive carries in its manifest the box of the diffusions that its fingers sit on (`extent`), which the check moves to every placement of its variant in the cell. An sg13_hv_nmos passes only inside the hole of a closed substrate ring, p+ Activ outside NWell, and an sg13_hv_pmos only inside a closed n-well ring, n+ Activ in NWell. The ring must have contacts, and the Metal1 over them must carry a label, the net of the ring's pin. A device outside every such hole fails with the reason: no ring, a ring of the other kind, a gap (with its width and place), sides that meet only at corners, a device reaching out of the hole (by how much), a ring without contacts or without a label. A missing or garbled input stops the check with exit 2. The check takes 0.2 s a cell, most of it the start of Python and KLayout. It is kept out of `make` and `make all`, because the fault delete_substrate_ring builds a layout that must fail it.

## Matching check

`tiles/check_matching.tcl` (run by tclsh as `make matching`, and by `make test` before signoff) reads the `.variants` file of a cell and the manifests of its variants. It runs `agora::matching` on every pair and `agora::mirror_matching` on every mirror, and prints a line for each variant that passes and one for each problem. It exits 1 on a problem and 2 on an input that it cannot read, such as a missing manifest or a garbled line. A cell without a pair or mirror is printed as such. The check is kept out of `make all`, because the fault block_mirror_units builds mirrors that must fail it.

## LU.b and wide-metal spacing

Two of the kit's rules are also measured by scripts of our own, run by PYTHON_EXE on the GDS of every cell as `make lu_b` and `make wide_metal`, and by `make test` before signoff. Both take `FILE.gds [CELL]` (the file's one top cell unless a cell is named), print the cell, the rule, the figure and its place, and exit 1 on a violation and 2 on an input they cannot read, a crash or a search they cannot close.

- `rules/lu_b.py` takes N+ as Activ outside pSD and NWell, and a substrate tie as a piece of p+ Activ outside NWell that holds a contact under Metal1. It prints the largest distance from any N+ point to the nearest tie and fails above 20 um, or when there is N+ and no tie. The distance is found by branch and bound over rectangles of the N+, to 0.01 nm, so a point halfway along a bar tied at both ends counts as well as a corner. A shape off 0 and 90 degrees stops it.
- `rules/wide_metal.py` finds the wide part of each metal by shrinking it by half the width and growing it back, so a line exactly at the width is not wide, and checks the space of every edge facing it over a run above the rule's: M1.e (0.22 um beside Metal1 wider than 0.3 um, run above 1 um), M2.e to M5.e (0.24 um, 0.39 um, 1 um), M1.f to M5.f (0.6 um, 10 um, 10 um) and TM2.bR (5 um beside TopMetal2 wider than 5 um outside IND, run above 50 um). It prints the smallest space of each rule within twice the rule.

The kit deck, which signoff's drc runs, is weaker on both rules: it passes an N+ piece of which any part lies within 20 um of a tap, and with shielding on it misses two wide lines facing each other. runs/rule_points.md compares both scripts with hand figures and with the deck on thirteen drawn layouts, and runs/kit_cells.md gives their figures on the kit's standard and I/O cells (`make kit_cells`). Both scripts take 0.15 to 0.35 s a cell here, 2 s for wide_metal on cdac_side. They are kept out of `make all`, like the ring check, because the fault delete_substrate_ring leaves pair_n_in without a tie.

## Tests

`make unit` (and `make test` before signoff) runs `tests/run.sh`. A skipped test counts as failed, and `bash tests/run.sh NAME` runs one file. The MIM array tests are in test_generators.tcl (refusals, placement and centroids), test_expand.tcl and test_compare.tcl.

| file | runs in | covers |
|---|---|---|
| test_params.tcl | tclsh | parameter kinds, grid, leading zeros |
| test_expand.tcl | tclsh | expand.tcl: device lines and every refusal |
| test_compare.tcl | tclsh | compare_views.tcl, mixed netlists, the dummies beside ties |
| test_schematic.tcl | tclsh | schematic reader, property syntax, template defaults |
| test_generators.tcl | Magic | generator refusals, ring holes, consistency checks, MIM centroids against their tolerance, Metal4 slivers of the MIM shield in Magic's DRC |
| test_structures.tcl | Magic | centroid placement, equal wiring of A and B (lengths, cuts, crossings, overlaps and facing runs, also on the manifest of the interdigitated row up to commit 9191630 in tests/cases/pair_balance/, which fails them), the half turn with A and B exchanged of centroid pairs about their common centroid and of interdigitated pairs about the midpoint of A and B, with and without ties, mirror interleave and views, equal buses and crossings of twin mirror branches, mirror and pair refusals |
| test_views.tcl | Magic | build comparison with a planted sizing bug |
| test_matching.tcl | Magic | placement of A and B in both patterns, nf 4 to 8 and dummies 0 to 2; mirror offsets a unit and 0.0001 finger pitch past the least, single units in both orders, garbled manifests, drawn mirrors and the generator's orders; check_matching.tcl on a drawn cell and on garbled input |
| test_mim_uniformity.py | PYTHON_EXE | the uniformity check on small drawn GDS files |
| test_cdac_ratio.py | PYTHON_EXE | deviations and worst group of the ratio bench, its reading of ngspice output and netlist ports |
| test_mirror.py | PYTHON_EXE | the mirror bench on stand-in mirrors, with a unit left out and swapped branches; ratio, ports and output reading; the signed error of the worse output in both orders, with both signs and on a tie |
| test_pair_balance.py | PYTHON_EXE | the balance bench's reading of capacitor lines and ngspice output, both orders of unequal values, the edge cells' pairs, their outside coupling and neighbour in both orders, and pair numbers that are missing, garbled or absent |
| test_pair_offset.py | PYTHON_EXE | the offset bench's deck, its reading of ngspice output, the residual and drain checks a step past their limits, and on stand-in pairs at tt a source in series with one gate, a wider device on INP, an offset past the loop's range, crossed drains and one mismatch sample |
| test_pelgrom.py | PYTHON_EXE | the hand figure's reading of the kit's mismatch parameters and forms and of the schematics, its sigma by hand, and gm/ID from the kit model |
| test_routes.tcl | Magic | route refusals a step past each limit, widths, spaces and lengths at the limits, via rows and end straps, vertical routes, views and the estimate against the kit's values by hand |
| test_ties.tcl | Magic | tie plans, balance, pieces and the distance model on hand figures, auto on stand-in models a step either side of the limit, refused tie requests, centroids, equal wiring and matching of pairs and mirror offsets with ties, auto on drawn pairs and mirrors a 5 nm finger step either side of the limit, tie spaces, B lines, DUMT lines and the name's tie count |
| test_route.py | PYTHON_EXE | the route bench on the two extracted cells and on small netlists, sums in both node orders, missing and garbled input |
| test_ring_check.py | PYTHON_EXE | the ring check on small drawn layouts: rings of both kinds, a 5 nm gap, a device 5 nm out of the hole, the wrong kind, one of two devices ringed in both orders, rings without contacts or label, turned and repeated placements, missing and garbled input |
| test_lu_b.py | PYTHON_EXE | LU.b on small drawn layouts: 20 um and 5 nm past it straight, diagonal, halfway along a tied bar and in the middle of a ring, ridges between parallel ties, the worse of two pieces and the nearer of two ties in both orders, ties in NWell or without contact or Metal1, no tie, no N+, placed and named cells, a slanted shape, missing and garbled input |
| test_wide_metal.py | PYTHON_EXE | the wide-metal rules on small drawn layouts: each rule kind at its space and 5 nm under it, widths and runs exactly at the limit and 5 nm past it, two wide lines, notches, the worse of two violations on one and on two layers in both orders, pin, filler and label datatypes, IND, placed and named cells, a rule off the grid, missing and garbled input, and the two KLayout behaviours the script relies on |

Planted faults are patches in `tests/faults/`, listed as `[[fault]]` in signoff/refdrv.toml. signoff applies each to a copy of the project: `drop_pair_finger` (the first unit of B drawn as dummies) must fail LVS of pair_n_in, `split_pair_blocks` must fail the matching tests, `resize_mim_unit` (B1X drawn 10 % wider) must fail LVS of cdac_side, `resize_mim_unit_msb` (one unit of B256 drawn 10 % wider, which LVS lets through) must fail the uniformity check, and `delete_substrate_ring` (pair_n_in without its substrate ring and the VSS port labelled on it) must fail the ring check. That patch also fails the view comparison of `make all` (the ring instance has no variant), lvs (no VSS port) and drc (LU.b), which were each run once on a patched copy and are not part of the fault entry. `block_mirror_units` (the units of every mirror branch drawn in one block, with the same sizes and nets) must fail the matching check, while drc, lvs and the ratio rows pass with it (runs/mirror.md).

## Folders

| folder | contents |
|---|---|
| tiles/ | the agora package, xschem symbols, netlist expansion and the view comparison |
| benches/ | own benches that signoff runs |
| rules/ | own layout checks: MIM uniformity, rings, LU.b and wide-metal spacing |
| cells/ | schematic and layout script of each cell |
| signoff/ | refdrv.toml, the locked limits and the pending list |
| doc/ | design notes and the design review record |
| runs/ | short reports of runs, such as the CI time and the ratio of cdac_side, and the Pelgrom hand figure of the pairs and mirrors |
| tests/ | unit tests, planted faults, and in tests/cases/ the drawn comparison layouts of runs/rule_points.md and the cell list of `make kit_cells` |
