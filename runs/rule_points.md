# LU.b and wide-metal spacing against hand figures and the kit deck

`tests/cases/rule_points.py` draws thirteen small layouts into build/rule_points/, runs `rules/lu_b.py` or `rules/wide_metal.py` on each and then the kit's deck directly (`klayout -b -r $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/ihp-sg13g2.drc`, flat, one thread, recommended rules on, FEOL alone for LU.b and BEOL alone for the metal rules, as signoff's drc runs it apart from the run mode). A layout fails the deck when its report holds an item of the rule in the table. The hand figures are worked out from the drawn coordinates (in um, dbu 1 nm). Run at commit 6ead692 on the 8-core machine, 80 s, nearly all of it the deck.

| layout | what is drawn | rule | by hand (um) | ours (um) | ours | kit deck |
|---|---|---|---|---|---|---|
| lu_b_straight_at | tie x -1 to 0, y 0 to 10; N+ x 19.5 to 20 | LU.b | 20.000 | 20.000 | pass | pass |
| lu_b_straight_step | the N+ 5 nm farther, x 19.505 to 20.005 | LU.b | 20.005 | 20.005 | fail | pass |
| lu_b_straight_beyond | N+ wholly past 20 um, x 20.005 to 20.505 | LU.b | 20.505 | 20.505 | fail | fail |
| lu_b_diagonal_at | tie 1 x 1 at the origin; N+ corner at (12, 17), 12 across and 16 up from the tie's corner | LU.b | 20.000 | 20.000 | pass | pass |
| lu_b_diagonal_step | N+ corner at (12, 17.005), hypot(12, 16.005) | LU.b | 20.004 | 20.004 | fail | pass |
| lu_b_bar_at | N+ bar 40 um long, tied at both ends | LU.b | 20.000 | 20.000 | pass | pass |
| lu_b_bar_step | the bar 40.01 um long | LU.b | 20.005 | 20.005 | fail | pass |
| m2e_narrow_at | Metal2 0.4 um x 5 um beside a 0.2 um line at 0.24 um | M2.e | 0.240 | 0.240 | pass | pass |
| m2e_narrow_step | the same at 0.235 um | M2.e | 0.235 | 0.235 | fail | fail |
| m2e_two_wide_at | two 0.4 um Metal2 lines at 0.24 um | M2.e | 0.240 | 0.240 | pass | pass |
| m2e_two_wide_step | the same at 0.235 um | M2.e | 0.235 | 0.235 | fail | pass |
| tm2br_narrow_at | TopMetal2 6 um x 60 um beside a 2 um line at 5 um | TM2.bR | 5.000 | 5.000 | pass | pass |
| tm2br_narrow_step | the same at 4.995 um | TM2.bR | 4.995 | 4.995 | fail | fail |

Every figure of ours equals the hand figure to the nm, and so do the printed places (checked in the unit tests, for example (12.000, 17.005) um with the nearest tie point (0.000, 1.000) um). Where both checks judge the same thing, the verdicts agree: a whole N+ piece past 20 um, and a wide Metal2 or TopMetal2 line beside a narrow one, at the rule and one grid step under it.

## Where the deck is weaker

The two checks part in four layouts, and in each the deck passes what the rule forbids.

- The deck grows the p+ taps by 20 um in 40 steps of 0.5 um with octagon corners and flags an N+ piece only when no part of it touches the grown taps. A piece that reaches past 20 um from a tap that lies within 20 um of another part of it passes (lu_b_straight_step, and lu_b_bar_step, a bar tied only at its ends). Our script takes the largest distance of any N+ point to the nearest tie.
- Off the axes the octagon reaches beyond 20 um (by up to 8 % at 22.5 degrees), so lu_b_diagonal_step, 20.004 um away at 53 degrees, passes the deck.
- The deck runs M1.e, Mn.e, Mn.f and TM2.bR with KLayout's shielding on. A metal edge lying on the edge of the wide line then hides that wide edge, so the deck sees a wide line only beside a narrow one. Two wide lines facing each other (m2e_two_wide_step) and a notch beside the wide part of a polygon pass it. Our script checks with shielding off, and its tests hold both cases.
- The deck counts any p+ Activ in PWell as a tap. Ours counts only p+ Activ outside NWell that holds a contact under Metal1, so an unconnected tap does not count.

Our cells lean on the third point. cdac_side and edge_mim place wide Metal5 lines exactly 0.24 um apart, facing each other (the smallest space reported is 0.240 um over a run of 2.8 um in both, and there are 1,088 facing edge pairs at that space in cdac_side and 84 in edge_mim when KLayout checks them without shielding, none with it). Only `rules/wide_metal.py` holds those spaces to M5.e, and it runs on every built cell in `make test`. The routes' signal and shield spaces at 0.24 um (sense_route and edge_route, M3.e and M5.e) and edge_route's Metal4 plane at 0.6 um (M4.f) are seen by both. signoff's drc passes with the deck as it is, and the gap is named in the closing note of issue 10 rather than as a pending row, because `signoff lock` refuses a row that the locked list lacks.
