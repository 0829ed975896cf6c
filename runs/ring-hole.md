# Ring hole limits against the kit deck

`agora::ring` refuses a box that is narrower than Act.b (0.21 um), that holds less than the Act.e hole area (0.15 um2), or, for a substrate ring, that leaves a pSD hole under pSD.l (0.25 um2). Magic closes the pSD hole of a small substrate ring when it writes the GDS, so pSD.l only bites above that closing width, and 0.43 um passes where 0.435 um fails.

We compared the refusals with the kit's KLayout deck at commit 9b2c9f7. In a scratch copy of the project the refusals were switched off (`hole_checks` returned at once), each box below was drawn as a ring of width 0.5 um in a cell of its own, and `signoff run --only drc` judged the cells. The refusals of the unchanged generator were read by calling `agora::hole_checks` on the same boxes in Magic.

| kind | box (um) | generator | kit deck |
|---|---|---|---|
| substrate | 0.205 x 1.0 | refused (Act.b) | Act.b |
| substrate | 0.21 x 0.71 | refused (Act.e) | Act.e |
| substrate | 0.21 x 0.715 | accepted | clean |
| substrate | 0.43 x 0.43 | accepted | clean |
| substrate | 0.435 x 0.435 | refused (pSD.l) | pSD.l |
| substrate | 0.555 x 0.555 | refused (pSD.l) | pSD.l |
| substrate | 0.56 x 0.56 | accepted | clean |
| substrate | 0.435 x 2.0 | accepted | clean |
| nwell | 0.205 x 1.0 | refused (Act.b) | Act.b |
| nwell | 0.21 x 0.71 | refused (Act.e) | Act.e |
| nwell | 0.21 x 0.715 | accepted | clean |
| nwell | 0.435 x 0.435 | accepted | clean |
| nwell | 0.555 x 0.555 | accepted | clean |

The generator and the deck agree on all 13 boxes. The least accepted rings (0.21 x 0.715, 0.43 x 0.43 and 0.56 x 0.56 um for substrate, 0.21 x 0.715 and 0.435 x 0.435 um for n-well) are drawn in edge_n and edge_p, so signoff's drc judges them in every run.
