# Bias mirrors

mirror_n_bias and mirror_p_bias are cascoded mirrors of ratio 1:4:4, the reference diode-connected. Units are 4 um x 2 um (NMOS) and 8 um x 2 um (PMOS) under cascodes of the same width at L = 1 um, each unit two fingers around its own drain. The nine units sit in the order 1 2 2 1 0 2 1 1 2 (branch 0 the reference), so every branch has its centroid on the row centre and OUT2's units are the mirror image of OUT1's. Both cells are extracted with wire resistance (parasitics "rc").

The mirror bench (`benches/mirror.py`) drives the extracted cell with an ideal 5 uA into IREF and holds OUT1 and OUT2 at VDD/2. A first operating point gives the gate voltage, and VCASC is then set 0.5 V beyond it (above for NMOS, below for PMOS). With the stand-in netlists of tests/cases/mirror every device kept saturated for steps from 0.30 V to 0.65 V at all three corners, with at least 0.148 V of margin at 0.5 V. The bench also moves each output by 0.1 V both ways and fails when the current changes by more than 0.02 %, which a cascoded output stays under (0.009 % at most) and an output without a working cascode does not (0.04 % to 0.4 %).

## Results

Run of `signoff run signoff/refdrv.toml -j 2` on commit 7657d09, on the netlists extracted with parasitics "rc".

| cell | corner | VG V | VCASC V | I(OUT1) uA | I(OUT2) uA | error % | drain 0.1 V % |
|---|---|---|---|---|---|---|---|
| mirror_n_bias | tt | 0.8222 | 1.3189 | 20.0235 | 20.0232 | 0.1173 | 0.0079 |
| mirror_n_bias | ss_hot | 0.8133 | 1.3095 | 20.0217 | 20.0215 | 0.1086 | 0.0082 |
| mirror_n_bias | ff_cold | 0.8004 | 1.2974 | 20.0285 | 20.0282 | 0.1424 | 0.0085 |
| mirror_p_bias | tt | 2.3599 | 1.8607 | 20.0066 | 20.0064 | 0.0331 | 0.0002 |
| mirror_p_bias | ss_hot | 2.1827 | 1.6839 | 20.0059 | 20.0057 | 0.0295 | 0.0005 |
| mirror_p_bias | ff_cold | 2.5822 | 2.0828 | 20.0076 | 20.0073 | 0.0379 | 0.0002 |

The row asks for every output within 0.5 % of its ratio. Most of the NMOS error is systematic. The reference cascode's drain sits at the gate voltage (0.8 V) and the output cascodes' at 1.65 V, and what is left of that difference at the mirror drains through the cascodes' finite gain shifts the outputs. The PMOS cascodes reject it better. The same layout extracted with parasitics "c" (a run of the two mirror cells alone on commit 7657d09) gives 0.0833 %, 0.0811 % and 0.1036 % for NMOS and 0.0020 %, 0.0041 % and 0.0018 % for PMOS, so the wire resistance of the buses adds about 0.03 % to both outputs of both mirrors.

## Drain buses of OUT1 and OUT2

Up to commit ab6432c the units sat in the order 2 1 2 1 0 1 2 1 2. OUT2's drain bus then ran from the first unit to the last (38.38 um of Metal2) and OUT1's from the second to the eighth (28.86 um), and OUT2's bus crossed the inner nodes of OUT1's units and of the reference. Now both buses are 33.62 um long and cross the same number of inner-node columns (six columns of their own units, six of the other output's and two of the reference's), and they lie on neighbouring levels above the reference bus. The tables below compare commit ab6432c with its two mirror cells extracted with "rc" (a run of those cells alone) against commit 7657d09.

| cell | corner | ab6432c OUT1 % | ab6432c OUT2 % | 7657d09 OUT1 % | 7657d09 OUT2 % |
|---|---|---|---|---|---|
| mirror_n_bias | tt | 0.1012 | 0.1321 | 0.1173 | 0.1160 |
| mirror_n_bias | ss_hot | 0.0955 | 0.1206 | 0.1086 | 0.1075 |
| mirror_n_bias | ff_cold | 0.1240 | 0.1593 | 0.1424 | 0.1409 |
| mirror_p_bias | tt | 0.0185 | 0.0463 | 0.0331 | 0.0318 |
| mirror_p_bias | ss_hot | 0.0176 | 0.0403 | 0.0295 | 0.0284 |
| mirror_p_bias | ff_cold | 0.0210 | 0.0533 | 0.0379 | 0.0363 |

OUT1 and OUT2 now agree within 0.0016 %, against up to 0.035 % before. The worst output of mirror_n_bias moves from 0.1593 % to 0.1424 %, and that of mirror_p_bias from 0.0533 % to 0.0379 %.

The capacitance of each output net is the sum of every capacitor on it in the netlist that signoff's pex writes with parasitics "c":

| cell | ab6432c OUT1 fF | ab6432c OUT2 fF | 7657d09 OUT1 fF | 7657d09 OUT2 fF |
|---|---|---|---|---|
| mirror_n_bias | 7.75 | 10.65 | 7.91 | 8.57 |
| mirror_p_bias | 8.64 | 11.57 | 8.79 | 9.49 |

The 0.7 fF that remain come from the neighbours of the two buses. OUT2's bus lies between the reference bus and OUT1's, and OUT1's between OUT2's and the cascode row, so OUT2 couples more to VSS (S and the substrate) and OUT1 more to VCASC.

## Units in blocks

The fault block_mirror_units draws every branch in one block (0 1 1 1 1 2 2 2 2), which puts the branch centroids at -8, -3 and +5 finger pitches with every size and net unchanged. On commit 7657d09 with the patch applied to a copy, drc and lvs pass both mirrors, and the bench (parasitics "rc") gives:

| cell | corner | OUT1 % | OUT2 % | error % |
|---|---|---|---|---|
| mirror_n_bias | tt | -0.0522 | -0.1489 | 0.1489 |
| mirror_n_bias | ss_hot | -0.0292 | -0.1078 | 0.1078 |
| mirror_n_bias | ff_cold | -0.0504 | -0.1603 | 0.1603 |
| mirror_p_bias | tt | -0.1237 | -0.2146 | 0.2146 |
| mirror_p_bias | ss_hot | -0.0989 | -0.1734 | 0.1734 |
| mirror_p_bias | ff_cold | -0.1437 | -0.2490 | 0.2490 |

The ratio rows move with the placement now, but they still pass, so the fault is caught by `make matching` alone.

## Hand figure

An output of k units carries k times the 5 uA of the reference: 20 uA for OUT1 and OUT2. The bench gives 20.0235 uA (NMOS, tt) and 20.0066 uA (PMOS, tt) with parasitics "rc", and 20.0167 uA and 20.0004 uA with "c". The stand-in netlists of the bench's tests (tests/cases/mirror, written by standins.py from kit devices, one mirror and one cascode device per branch, no wiring) give the same currents as the cells extracted with "c" to the last printed digit. On faulty stand-ins at tt:

| stand-in | ratio read | I(OUT1) uA | I(OUT2) uA | OUT1 % | OUT2 % |
|---|---|---|---|---|---|
| NMOS 1:4:4 as drawn | 1:4:4 | 20.0167 | 20.0167 | +0.083 | +0.083 |
| NMOS, one unit left out of OUT2 | 1:4:4 | 20.0167 | 15.0125 | +0.083 | -24.938 |
| PMOS, one unit left out of OUT2 | 1:4:4 | 20.0004 | 15.0003 | +0.002 | -24.999 |
| NMOS outputs of 4 and 2 units | 1:2:4 | 20.0167 | 10.0083 | +100.167 | -49.958 |

A unit left out shows as -25 % (the NMOS offset of +0.08 % takes it to -24.94 %), and swapped branches as +100 % and -50 %, far outside the 0.5 % of the row.
