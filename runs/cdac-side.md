# cdac_side: ratio of the groups

cdac_side is one side of the CDAC without its switches: 512 units of cap_cmim, 1.6 um x 1.6 um, in groups of 256, 128, 64, 32, 16, 8, 4, 2, 1 and 1 (B256 to B1X), in 16 rows of 32 at a pitch of 3.4 um x 3.74 um, with one ring of 100 dummy units on VSS. The groups of 32 and more take whole pairs of columns mirrored about the centre, and the smaller groups fill the two centre columns in point-symmetric pairs, so every group's centroid is the array centre. B1 and B1X sit next to the centre. The cell is 126.8 um x 74.0 um (9,383.6 um2).

The top plates are joined by a TopMetal1 strip along each row, with TopVia2 pads 2 um beyond the outer plates and a TopMetal2 spine on each side. The bottom-plate tracks (Metal3) and buses (Metal2) lie under a Metal4 shield on VSS, with a hole under each unit's plate for its via stack. A first layout with the tracks on Metal4 and no shield gave B1 about 40 aF more wiring to TOP than a unit of B128, because the tracks of a lone unit cross many row gaps under the TOP strips. That is 2 LSB on B256, so the shield went in.

## Ratio

Figures of the ratio bench (`benches/cdac_ratio.py`, bench cdac_ratio in signoff/refdrv.toml) on the netlist that signoff extracted with parasitics "c", commit 386bfa4 (the CI run of 9e8ca8f, after the dummy holes of the shield, gives the same worst figure, 0.128 LSB at ff_cold, and 0.1075 to 0.128 LSB over the corners), run with `signoff sim signoff/refdrv.toml cdac_ratio`. The capacitance of a group is its current at 1 MHz with 1 V AC on TOP and every other port held at 0 V, so it includes the wiring between TOP and the group and leaves out the wiring to VSS and the substrate.

| group | tt (fF) | ss_hot (fF) | ff_cold (fF) | deviation at tt (LSB) | deviation at ff_cold (LSB) |
|---|---|---|---|---|---|
| B256 | 1137.3 | 1236.1 | 1038.8 | +0.117 | +0.128 |
| B128 | 568.10 | 617.49 | 518.84 | -0.063 | -0.069 |
| B64 | 283.91 | 308.61 | 259.28 | -0.063 | -0.069 |
| B32 | 141.96 | 154.30 | 129.64 | -0.032 | -0.035 |
| B16 | 70.908 | 77.081 | 64.750 | -0.032 | -0.035 |
| B8 | 35.524 | 38.611 | 32.445 | 0 | 0 |
| B4 | 17.762 | 19.305 | 16.223 | 0 | 0 |
| B2 | 8.8810 | 9.6527 | 8.1113 | 0 | 0 |
| B1, B1X | 4.4405 | 4.8263 | 4.0556 | reference | reference |

The worst deviation is 0.128 LSB (B256 at ff_cold), against the limit of 0.25 LSB. B8 and smaller lie in the two centre columns, whose units all see the same surroundings. The outer columns, which belong to B256, gain wiring from the TopMetal2 spines, and the top and bottom rows lose some, because the dummy row next to them has its TopMetal1 strip on VSS. Moving the pads from 0.6 um to 2 um beyond the outer plates brought B256 from +0.157 to +0.117 LSB at tt; at 4 um, B128 rose to -0.114 LSB, so 2 um was kept.

## Unit capacitance by hand

The kit's cap_cmim is a 55 mOhm resistor in series with cmim_core, whose capacitance is CJ w l + CJSW 2 (w + l), with w and l in um, CJ = cap_carea = 1.5 fF/um2 at tt (0.9 and 1.1 times that at bcs and wcs) and CJSW = 40 aF/um at every corner.

| corner | area term (fF) | perimeter term (fF) | temperature factor | model (fF) | wiring to TOP (fF) | sum (fF) | bench (fF) |
|---|---|---|---|---|---|---|---|
| tt, 27 C | 3.840 | 0.256 | 1 | 4.096 | 0.3445 | 4.4405 | 4.4405 |
| ss_hot, wcs, 135 C | 4.224 | 0.256 | 1.000412 | 4.4818 | 0.3445 | 4.8263 | 4.8263 |
| ff_cold, bcs, -40 C | 3.456 | 0.256 | 0.999768 | 3.7111 | 0.3445 | 4.0556 | 4.0556 |

The wiring term is the TOP to B1 capacitance of the extracted netlist (0.34449 fF). The temperature factor is 1 + TC1 dT + TC2 dT^2 with TC1 = 3.6e-6/K and TC2 = 2e-9/K2.

## Second simulation

`runs/cdac_charge.sh` steps B256 from 0 V to 1 V in 100 ps with TOP held at 0 V by a source, on the same extracted netlist at tt, and integrates the current of that source from 0.5 ns to 3 ns. The charge is 1.13726 pC, so B256 is 1137.26 fF, against 1137.3 fF from the AC current of the bench.

## A wider MSB unit and LVS

The fault resize_mim_unit_msb draws one unit of B256 1.76 um wide. We ran it once against lvs (`signoff run signoff/refdrv.toml --only lvs` on a patched copy of the tree of commit 194228b). LVS passed: "cdac_side: 612 devices and 12 ports match". The extracted netlist holds the unit as `cap_cmim l=1.6u w=1.76u`, but signoff compares the parallel cap_cmim between two nets as one device of summed area (its netgen input for the patched copy gives B256 as `cap_cmim area=655.36` on both sides). With the wider unit B256 sums to 655.62 um2, 0.04 % above the 655.36 um2 of the schematic and inside the 1 % that LVS allows. The uniformity check of the built GDS (`make uniformity`) catches it: "MIM shape at (0.880, 0.800) um is 1.760 x 1.600 um and differs from the unit 1.600 x 1.600 um by 0.160 um (1 of 612 shapes off)". The same patch on a unit of B1X (fault resize_mim_unit) changes its group by 10 % and fails lvs.

## Magic's own DRC

signoff's drc runs the kit's KLayout deck, which passes cdac_side and edge_mim. Magic's full DRC style (`drc check` at commit 3131a68) also reports MIM.e ("MiM cap spacing to unrelated metal6") four times around every unit and dummy of cdac_side (2,448 in all) and nothing else, and on edge_mim only the same rule. It reports the same four around a single cap_cmim drawn by the kit's own Magic generator (`sg13g2::cap_cmim_draw`, 1.6 um x 1.6 um), so we take it as a difference between the kit's two decks and have not gone further.
