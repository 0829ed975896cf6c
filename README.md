# agora-tiles

agora-tiles is a Tcl library of Magic generators for matched sg13_hv_nmos and sg13_hv_pmos structures, guard rings and, later, cap_cmim arrays and shielded routes on IHP SG13G2. With it we build the reference driver of a 10-bit SAR ADC (VREFT = 1.35 V, VREFB = 0.45 V) and its 512-unit CDAC, after "A 10-bit 10-MS/s SAR ADC with a Reference Driver" (reference generator section), moved to 3.3 V thick-oxide devices.

## Set-up

Two commands, from the repository root:

```
make        # builds every layout and netlist into build/
make test   # unit tests, then signoff on what make built, then signoff/pending
```

`make test` needs `signoff`, the sign-off command installed on the machine. Its last line is the verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending, which `make test` prints after the run.

The other tools are the machine's own: Magic, xschem, netgen, KLayout, ngspice and the ihp-sg13g2 kit under `$PDK_ROOT`. `.ci/run` installs make, tcl and rsync from Debian where they are missing and calls `make test` with an empty HOME. No pip package is used yet.

## How a cell is built

Every cell has an xschem schematic and a Magic layout script in `cells/NAME/`. The schematic places agora symbols (`tiles/xschem/agora_*.sym`) whose attributes are the generator parameters. Two paths start from these attributes:

- `tiles/xschem/expand.tcl` turns each agora instance of the xschem netlist into kit device lines. This netlist is the LVS reference. The script refuses attributes that no generator could draw, such as an odd nf for a pair or an l below the kit minimum.
- The layout script reads the same attributes from the schematic and calls the generators in `tiles/agora/`. Each generator draws a variant cell in `build/tiles/` and writes its subcircuit, counted from the fingers it painted, and a manifest beside it.

`tiles/compare_views.tcl` fails the build when a drawn variant's subcircuit differs in model, W, L or finger count from the lines that expand.tcl wrote for its agora instance, or when an agora instance has no variant or a variant has no agora instance. Kit devices and subcells outside the agora instances are left to LVS, which signoff runs on the extracted layout against the schematic netlist.

| generator | draws | parameters (lengths in um) |
|---|---|---|
| `agora::device` | one HV device, fingers strapped | type, w, l, nf, sensitive |
| `agora::pair` | two devices interdigitated on one diffusion, A and B units around shared drains, dummy fingers at both ends tied to the common source | type, w, l, nf (even), pattern, dummies, sensitive |
| `agora::ring` | substrate ring (HV p+ tap) or n-well ring (HV n+ tap in an n-well that covers the box) | kind, box, width, net |

## Cells

| cell | contents | ports |
|---|---|---|
| pair_n_in | NMOS input pair of buf_n, W = 8 um in 4 fingers per side, L = 1 um, in a substrate ring | INP INN DP DN TAIL VSS |
| pair_p_in | PMOS input pair of buf_p, same sizes, in an n-well ring and a substrate ring | INP INN DP DN TAIL VDD VSS |

## Folders

| folder | contents |
|---|---|
| tiles/ | the agora package, xschem symbols, netlist expansion and the view comparison |
| cells/ | schematic and layout script of each cell |
| signoff/ | refdrv.toml, the locked limits and the pending list |
| doc/ | design notes and the design review record |
| runs/ | short reports of runs, such as the CI time |
| tests/ | unit tests |
