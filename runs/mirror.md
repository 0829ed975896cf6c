# Bias mirrors

mirror_n_bias and mirror_p_bias are cascoded mirrors of ratio 1:4:4, the reference diode-connected. Units are 4 um x 2 um (NMOS) and 8 um x 2 um (PMOS) under cascodes of the same width at L = 1 um, each unit two fingers around its own drain. The nine units sit in the order 2 1 2 1 0 1 2 1 2 (branch 0 the reference), so every branch has its centroid on the row centre.

The mirror bench (`benches/mirror.py`) drives the extracted cell with an ideal 5 uA into IREF and holds OUT1 and OUT2 at VDD/2. A first operating point gives the gate voltage, and VCASC is then set 0.5 V beyond it (above for NMOS, below for PMOS). With the stand-in netlists of tests/cases/mirror every device kept saturated for steps from 0.30 V to 0.65 V at all three corners, with at least 0.148 V of margin at 0.5 V. The bench also moves each output by 0.1 V both ways and fails when the current changes by more than 0.02 %, which a cascoded output stays under (0.009 % at most) and an output without a working cascode does not (0.04 % to 0.4 %).

## Results

Runs of `signoff run signoff/refdrv.toml` on commit 9191630, on the extracted netlists.

| cell | corner | VG V | VCASC V | I(OUT1) uA | I(OUT2) uA | error % | drain 0.1 V % |
|---|---|---|---|---|---|---|---|
| mirror_n_bias | tt | 0.8212 | 1.3178 | 20.0167 | 20.0167 | 0.0833 | 0.0079 |
| mirror_n_bias | ss_hot | 0.8122 | 1.3085 | 20.0162 | 20.0162 | 0.0811 | 0.0082 |
| mirror_n_bias | ff_cold | 0.7995 | 1.2964 | 20.0207 | 20.0207 | 0.1036 | 0.0085 |
| mirror_p_bias | tt | 2.3610 | 1.8618 | 20.0004 | 20.0004 | 0.0020 | 0.0002 |
| mirror_p_bias | ss_hot | 2.1839 | 1.6851 | 20.0008 | 20.0008 | 0.0041 | 0.0005 |
| mirror_p_bias | ff_cold | 2.5833 | 2.0839 | 20.0004 | 20.0004 | 0.0018 | 0.0002 |

The row asks for every output within 0.5 % of its ratio. The NMOS error of about 0.08 % is systematic. The reference cascode's drain sits at the gate voltage (0.8 V) and the output cascodes' at 1.65 V, and what is left of that difference at the mirror drains through the cascodes' finite gain shifts the outputs. The PMOS cascodes reject it better.

## Hand figure

An output of k units carries k times the 5 uA of the reference: 20 uA for OUT1 and OUT2. The bench gives 20.0167 uA (NMOS, tt) and 20.0004 uA (PMOS, tt). The stand-in netlists of the bench's tests (tests/cases/mirror, written by standins.py from kit devices, one mirror and one cascode device per branch) give the same currents as the extracted cells to the last printed digit. On faulty stand-ins at tt:

| stand-in | ratio read | I(OUT1) uA | I(OUT2) uA | OUT1 % | OUT2 % |
|---|---|---|---|---|---|
| NMOS 1:4:4 as drawn | 1:4:4 | 20.0167 | 20.0167 | +0.083 | +0.083 |
| NMOS, one unit left out of OUT2 | 1:4:4 | 20.0167 | 15.0125 | +0.083 | -24.938 |
| PMOS, one unit left out of OUT2 | 1:4:4 | 20.0004 | 15.0003 | +0.002 | -24.999 |
| NMOS outputs of 4 and 2 units | 1:2:4 | 20.0167 | 10.0083 | +100.167 | -49.958 |

A unit left out shows as -25 % (the NMOS offset of +0.08 % takes it to -24.94 %), and swapped branches as +100 % and -50 %, far outside the 0.5 % of the row.
