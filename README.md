# agora-tiles

agora-tiles is a Tcl library of Magic generators for matched sg13_hv_nmos and sg13_hv_pmos structures, guard rings and, later, cap_cmim arrays and shielded routes on IHP SG13G2. With it we build the reference driver of a 10-bit SAR ADC (VREFT = 1.35 V, VREFB = 0.45 V) and its 512-unit CDAC, after "A 10-bit 10-MS/s SAR ADC with a Reference Driver" (reference generator section), moved to 3.3 V thick-oxide devices.

## Set-up

Two commands, from the repository root:

```
make        # builds every layout and netlist into build/
make test   # unit tests, then signoff on what make built, then signoff/pending
```

`make test` needs `signoff`, the sign-off command installed on the machine. Its last line is the verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending, which `make test` prints after the run.

The other tools are the machine's own: Magic, xschem, netgen, KLayout, ngspice and the ihp-sg13g2 kit under `$PDK_ROOT`. PDK_ROOT must be set to the folder that holds ihp-sg13g2 (on our machines `export PDK_ROOT=/opt/pdk`). `.ci/run` stops with that advice when it is unset. It installs make, tcl and rsync from Debian where they are missing, makes an empty HOME of its own and calls `make test` with it. No pip package is used yet.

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

## Cells

| cell | contents | ports |
|---|---|---|
| pair_n_in | NMOS input pair of buf_n, W = 8 um in 4 fingers per side, L = 1 um, in a substrate ring | INP INN DP DN TAIL VSS |
| pair_p_in | PMOS input pair of buf_p, same sizes, in an n-well ring and a substrate ring | INP INN DP DN TAIL VDD VSS |
| edge_n | edge variants for signoff's drc: an NMOS device with nf 1 and W = 0.3 um, pairs of 0.3 um fingers with nf 2 and 0 dummies and with nf 6 and 2 dummies, all at L = 0.45 um in a substrate ring, and substrate rings around the least holes (0.21 x 0.715, 0.43 x 0.43 and 0.56 x 0.56 um) | D0 G0 S0 DA1 DB1 GA1 GB1 S1 DA2 DB2 GA2 GB2 S2 VSS |
| edge_p | the same in PMOS at L = 0.4 um, in an n-well ring and a substrate ring, and n-well rings around the least holes (0.21 x 0.715 and 0.435 x 0.435 um) | D0 G0 S0 DA1 DB1 GA1 GB1 S1 DA2 DB2 GA2 GB2 S2 VDD VSS |

The rings around the least holes in edge_n and edge_p are separate pieces of VSS or VDD, each with its own label, and signoff takes them as joined by the level above (`joined` in signoff/refdrv.toml).

## Tests

`make unit` (and `make test` before signoff) runs `tests/run.sh`. A skipped test counts as failed, and `bash tests/run.sh NAME` runs one file.

| file | runs in | covers |
|---|---|---|
| test_params.tcl | tclsh | parameter kinds, grid, leading zeros |
| test_expand.tcl | tclsh | expand.tcl: device lines and every refusal |
| test_compare.tcl | tclsh | compare_views.tcl, mixed netlists |
| test_schematic.tcl | tclsh | schematic reader, property syntax, template defaults |
| test_generators.tcl | Magic | generator refusals, ring holes, consistency checks |
| test_views.tcl | Magic | build comparison with a planted sizing bug |
| test_matching.tcl | Magic | placement of A and B over nf 2, 4 and 6 and dummies 0 to 2 |

Planted faults are patches in `tests/faults/`, listed as `[[fault]]` in signoff/refdrv.toml. signoff applies each to a copy of the project: `drop_pair_finger` must fail LVS of pair_n_in, and `split_pair_blocks` must fail the matching tests.

## Folders

| folder | contents |
|---|---|
| tiles/ | the agora package, xschem symbols, netlist expansion and the view comparison |
| cells/ | schematic and layout script of each cell |
| signoff/ | refdrv.toml, the locked limits and the pending list |
| doc/ | design notes and the design review record |
| runs/ | short reports of runs, such as the CI time |
| tests/ | unit tests |
