# agora-tiles

agora-tiles is a Tcl library of Magic generators for matched sg13_hv_nmos and sg13_hv_pmos structures, guard rings, cap_cmim unit arrays and, later, shielded routes on IHP SG13G2. With it we build the reference driver of a 10-bit SAR ADC (VREFT = 1.35 V, VREFB = 0.45 V) and its 512-unit CDAC, after "A 10-bit 10-MS/s SAR ADC with a Reference Driver" (reference generator section), moved to 3.3 V thick-oxide devices.

## Set-up

Two commands, from the repository root:

```
make        # builds every layout and netlist into build/
make test   # unit tests, then signoff on what make built, then signoff/pending
```

`make test` needs `signoff`, the sign-off command installed on the machine. Its last line is the verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending, which `make test` prints after the run.

The other tools are the machine's own: Magic, xschem, netgen, KLayout, ngspice and the ihp-sg13g2 kit under `$PDK_ROOT`. PDK_ROOT must be set to the folder that holds ihp-sg13g2 (on our machines `export PDK_ROOT=/opt/pdk`). `.ci/run` stops with that advice when it is unset. It installs make, tcl and rsync from Debian where they are missing, makes an empty HOME of its own and calls `make test` with it. The MIM uniformity check and the ratio bench run under the Python named by PYTHON_EXE, which must have the klayout module (on our machines `/opt/eda/bin/python3`). No pip package is used yet.

## How a cell is built

Every cell has an xschem schematic and a Magic layout script in `cells/NAME/`. The schematic places agora symbols (`tiles/xschem/agora_*.sym`) whose attributes are the generator parameters. Two paths start from these attributes:

- `tiles/xschem/expand.tcl` turns each agora instance of the xschem netlist into kit device lines. This netlist is the LVS reference. The script refuses attributes that no generator could draw, such as an odd nf for a pair or an l below the kit minimum.
- The layout script reads the same attributes from the schematic and calls the generators in `tiles/agora/`. Each generator draws a variant cell in `build/tiles/` and writes its subcircuit, counted from the fingers it painted, and a manifest beside it.

The schematic reader (`tiles/agora/schematic.tcl`) reads xschem's own record and property syntax, so attribute blocks may span lines and quoted values may hold spaces. On the layout path every attribute that the symbol's netlist format uses must be set in the schematic, because xschem would otherwise fill it from the template and the layout could differ from the netlist. Attributes that are neither generator parameters nor xschem's own are refused, and so are `spice_ignore` and `lvs_ignore`, which would take the device out of the LVS reference. A generator parameter left out of a direct Tcl call takes the default from the template of its symbol, which is the one list of defaults.

The manifest of a pair records the finger order and the net of every strip. `agora::matching` reads it and reports any difference in how A and B are placed: the fingers at each distance from the row ends, the S-D and D-S fingers, and the dummies at the two ends. tests/test_matching.tcl runs it on pairs of both types with nf 2, 4 and 6 and 0, 1 and 2 dummies. The cells' own pairs are not checked by it in the build.

`tiles/compare_views.tcl` fails the build when a drawn variant's subcircuit differs in model, W, L or finger count from the lines that expand.tcl wrote for its agora instance, or when an agora instance has no variant or a variant has no agora instance. Kit devices and subcells outside the agora instances are left to LVS, which signoff runs on the extracted layout against the schematic netlist.

| generator | draws | parameters (lengths in um) |
|---|---|---|
| `agora::device` | one HV device, fingers strapped | type, w, l, nf, sensitive |
| `agora::pair` | two devices interdigitated on one diffusion, A and B units around shared drains, dummy fingers at both ends tied to the common source | type, w, l, nf (even), pattern, dummies, sensitive |
| `agora::ring` | substrate ring (HV p+ tap) or n-well ring (HV n+ tap in an n-well that covers the box); a box under the Act.b width or the Act.e hole area, or for a substrate ring the pSD.l hole area, is refused | kind, box, width, net |
| `agora::mimarray` | cap_cmim units in common-centroid groups with rings of dummy units; TOP on TopMetal1 strips and TopMetal2 spines, one Metal2 bus per group under a Metal4 shield on the dummy net; a unit under MIM.a or MIM.f or over MIM.g is refused, and so are the sizes below that the shield cannot take | w, l, groups, dummy, rings, pitch (auto, or x,y) |

A MIM array has as many rows as possible up to the square root of the unit count that divide it. Groups large enough take whole pairs of columns, mirrored about the centre and interleaved outwards, and the rest fill the centre columns in point-symmetric pairs. The centroid of a group of even size is the array centre, and that of an odd group of three or more units lies within half a pitch of it. Groups of one unit take the positions next to the centre, and a list with more of them than there are such positions is refused. The Metal4 shield has a hole under every plate. To keep its solid parts within Slt.c, the generator refuses units wider than 20 um, pitches that leave more than 29.5 um of shield between holes (an l above 28.39 um at the automatic pitch) and more than 40 groups. The manifest holds the placement map, the centroids and the pitch. The symbol agora_mimarray has the pins TOP, BOT and DUM, where BOT takes a bus label with one net per group in order, and expand.tcl writes one cap_cmim line per unit and per dummy, top plate first.

## Cells

| cell | contents | ports |
|---|---|---|
| pair_n_in | NMOS input pair of buf_n, W = 8 um in 4 fingers per side, L = 1 um, in a substrate ring | INP INN DP DN TAIL VSS |
| pair_p_in | PMOS input pair of buf_p, same sizes, in an n-well ring and a substrate ring | INP INN DP DN TAIL VDD VSS |
| edge_n | edge variants for signoff's drc: an NMOS device with nf 1 and W = 0.3 um, pairs of 0.3 um fingers with nf 2 and 0 dummies and with nf 6 and 2 dummies, all at L = 0.45 um in a substrate ring, and substrate rings around the least holes (0.21 x 0.715, 0.43 x 0.43 and 0.56 x 0.56 um) | D0 G0 S0 DA1 DB1 GA1 GB1 S1 DA2 DB2 GA2 GB2 S2 VSS |
| edge_p | the same in PMOS at L = 0.4 um, in an n-well ring and a substrate ring, and n-well rings around the least holes (0.21 x 0.715 and 0.435 x 0.435 um) | D0 G0 S0 DA1 DB1 GA1 GB1 S1 DA2 DB2 GA2 GB2 S2 VDD VSS |
| edge_mim | edge variants of the MIM array for signoff's drc: the least unit (1.14 um x 1.145 um) in groups 2, 1, 1 with two rings of dummies, four 1.6 um units without dummies, a 5 um x 3 um unit in the odd groups 5, 3, 1 at a given pitch of 7 um x 6 um, a 1.14 um x 10 um unit in one row of seven, one unit of the widest size (20 um x 20 um), the tallest unit at the automatic pitch (1.14 um x 28.39 um) with two rings, and the widest column pitch (30.28 um) | T1 A1 B1 C1 T2 A2 T3 A3 B3 C3 T4 A4 B4 C4 D4 T5 A5 T6 A6 B6 C6 D6 T7 A7 B7 C7 VSS |
| cdac_side | one side of the CDAC, capacitors only: 512 units of cap_cmim, 1.6 um x 1.6 um at a pitch of 3.4 um x 3.74 um, in groups of 256 to 1 and 1 (B256 to B1X), 16 rows of 32 with one ring of 100 dummies on VSS; 126.8 um x 74.0 um, 9,383.6 um2 | TOP B256 B128 B64 B32 B16 B8 B4 B2 B1 B1X VSS |

The rings around the least holes in edge_n and edge_p are separate pieces of VSS or VDD, each with its own label, and signoff takes them as joined by the level above (`joined` in signoff/refdrv.toml). The seven arrays of edge_mim have their dummy nets apart in the same way.

The bench cdac_ratio (`benches/cdac_ratio.py`) reads the extracted netlist of cdac_side and prints each group's capacitance to TOP, the unit capacitance and the worst deviation of a group from its binary weight, in LSB of the mean of B1 and B1X. Its row asks for at most 0.25 LSB at every corner. The figures, a hand calculation of the unit and a second simulation are in runs/cdac-side.md. `make` also writes the GDS of cdac_side and runs `rules/mim_uniformity.py` on it, which fails when any MIM shape of the flattened cell differs from the unit's drawn size and prints the worst one with its position.

## Tests

`make unit` (and `make test` before signoff) runs `tests/run.sh`. A skipped test counts as failed, and `bash tests/run.sh NAME` runs one file. The MIM array tests are in test_generators.tcl (refusals, placement and centroids), test_expand.tcl and test_compare.tcl.

| file | runs in | covers |
|---|---|---|
| test_params.tcl | tclsh | parameter kinds, grid, leading zeros |
| test_expand.tcl | tclsh | expand.tcl: device lines and every refusal |
| test_compare.tcl | tclsh | compare_views.tcl, mixed netlists |
| test_schematic.tcl | tclsh | schematic reader, property syntax, template defaults |
| test_generators.tcl | Magic | generator refusals, ring holes, consistency checks |
| test_views.tcl | Magic | build comparison with a planted sizing bug |
| test_matching.tcl | Magic | placement of A and B over nf 2, 4 and 6 and dummies 0 to 2 |
| test_mim_uniformity.py | PYTHON_EXE | the uniformity check on small drawn GDS files |
| test_cdac_ratio.py | PYTHON_EXE | deviations and worst group of the ratio bench, its reading of ngspice output and netlist ports |

Planted faults are patches in `tests/faults/`, listed as `[[fault]]` in signoff/refdrv.toml. signoff applies each to a copy of the project: `drop_pair_finger` must fail LVS of pair_n_in, `split_pair_blocks` must fail the matching tests, `resize_mim_unit` (B1X drawn 10 % wider) must fail LVS of cdac_side, and `resize_mim_unit_msb` (one unit of B256 drawn 10 % wider, which LVS lets through) must fail the uniformity check.

## Folders

| folder | contents |
|---|---|
| tiles/ | the agora package, xschem symbols, netlist expansion and the view comparison |
| benches/ | own benches that signoff runs |
| rules/ | own layout checks |
| cells/ | schematic and layout script of each cell |
| signoff/ | refdrv.toml, the locked limits and the pending list |
| doc/ | design notes and the design review record |
| runs/ | short reports of runs, such as the CI time and the ratio of cdac_side |
| tests/ | unit tests |
