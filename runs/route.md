# Shielded route: coupling and shield capacitance

sense_route holds a 200 um Metal3 signal of 0.5 um (SIG) between two 0.2 um side shields at 0.24 um (Mn.e beside a line wider than 0.39 um), over a Metal2 plane of 1.38 um, all on VSS and joined by a row of Via2 under each shield at a pitch of 0.41 um. An unshielded Metal3 wire of the same width and length (AGG) runs outside the upper shield at 0.24 um. open_route draws SIG and AGG at the same places without the shields and the plane, so the two wires stand 0.68 um apart. In both cells SIG runs on 3 um past its end to the gate of an NMOS of 1 um / 0.45 um, whose drain and source are tied to a substrate ring on VSS. Both cells are 1,030.9 um2.

## Figures

The route bench (`benches/route.py`, benches route and route_open in signoff/refdrv.toml) sums the capacitors between SIG and AGG and between SIG and VSS in the netlist that signoff extracts with parasitics "c". The extraction does not change with the corner, so the bench runs with `no_corners` and signoff prints the same value for tt, ss_hot and ff_cold. Figures of `make test` at commit 82b1127:

| cell | SIG to AGG (fF) | SIG to VSS (fF) | AGG to VSS (fF) | row |
|---|---|---|---|---|
| sense_route | 0 | 87.003 | 47.624 | route_coupling, at most 0.2 fF: met |
| open_route | 11.776 | 8.846 | 8.149 | route_open_coupling (stretch, printed only) |

The shields take the coupling from 11.8 fF to nothing that Magic extracts. Magic couples two wires on one layer only through the edges that face each other, so with a grounded shield between them SIG and AGG get no capacitor at all. A field solver would find a small residue over and under the shield. We have not run one, so 0 fF is the figure of the kit's extraction rules and not a measurement of that residue.

## Signal to shield against the manifest

The route generator writes an estimate of the signal's capacitance to its shield net into the manifest, from the nominal values of the kit's Magic extraction rules (ihp-sg13g2-extract.tech): the Metal3 sidewall value of 37.679 aF/um over (s - 0.045 um) for each side shield, and for the plane the Metal3 over Metal2 overlap of 67.225 aF/um2 across the signal's width and the Metal3 to Metal2 fringe of 49.537 aF/um along both edges.

| term | estimate (fF) | Magic, route variant alone (fF) |
|---|---|---|
| side shields, 2 x 200 um x 37.679 / 0.195 aF/um | 77.29 | 75.43 (variant without plane) |
| plane: overlap 200 x 0.5 x 67.225 aF | 6.72 | 10.59 for overlap and fringe together |
| plane: fringe 2 x 200 x 49.537 aF | 19.81 | |
| total | 103.83 | 86.02 |

The extracted SIG to VSS of sense_route is 87.00 fF, 0.84 times the estimate. The route variant alone, extracted by Magic with `ext2spice cthresh 0`, gives 86.02 fF, so the 3 um stub, the via stack and the gate strap of the load add about 1 fF. The variant without a plane gives 75.43 fF, within 2.4 % of the sidewall term. The rest of the difference is in the fringe. The estimate takes the whole fringe of both edges onto the plane, while Magic gives the plane about 3.9 fF beyond its overlap, because the side shields 0.24 um away take most of that field. The agreement is well inside a factor of 2 either way. The estimate is left as it is, because the fringe share depends on the shield spacing, and a fitted factor would hold for this one geometry only.

## Coupling without shields by hand

SIG and AGG in open_route face each other over 200 um at 0.68 um. The kit's Metal3 sidewall value gives 37.679 / (0.68 - 0.045) aF/um = 59.34 aF/um, or 11.867 fF over 200 um. The bench reads 11.776 fF, 0.8 % less. A factor of 2 in the reading, or a sidewall value taken at the spacing of sense_route (0.24 um, 38.6 fF), would show at once.

## Edge variants

edge_route holds the route at the edges of the generator for signoff's drc: a Metal2 route over a Metal1 plane at the least length (0.72 um, M2.d), a Metal3 route joined by end straps alone at the least length that keeps the straps 0.21 um apart (1.23 um), Metal3 signals of 0.39 um (0.21 um space) and 0.395 um (0.24 um), a 12 um Metal4 signal (Mn.f, 0.6 um), a Metal4 plane of the full Slt.c width (30 um), a Metal5 route between a Metal4 and a TopMetal1 plane, and a vertical TopMetal1 route between Metal5 and TopMetal2 planes. Its first drc run found two faults of the generator, both now refused or mended with a test: Via1 sat flush with the Metal1 plane's edge (V1.c, V1.c1), so a shield over Metal1 is now 0.21 um wide at least, and two end straps of a short route stood 0.11 um apart (M2.b).
