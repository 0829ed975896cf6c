# Mismatch of the input pairs and bias mirrors

The match_ rows hold the input pairs and the bias mirrors to three sigma under the kit's mismatch. signoff judges each of them on 30 fixed-seed samples at tt, with the mean plus and minus three sigma inside the limits. The two buffers share 6 mV three-sigma on VREFT - VREFB in quadrature (4.24 mV each), and half of a buffer's variance is left to its input pair, which gives the 3 mV of the pair rows. The mirror rows take 3.0 %.

## Offset bench

`benches/pair_offset.py` biases the extracted pair with an ideal 20 uA into TAIL and two equal bench resistors as loads:

| cell | input common mode | loads | drains at balance |
|---|---|---|---|
| pair_n_in | 1.35 V | 100 kOhm to VDD | 1.0 V under VDD |
| pair_p_in | 0.45 V | 30 kOhm to VSS | 0.3 V over VSS |

In both cells INP drives DP and INN drives DN (GA and DA of the agora_pair instance are on INP and DP in cells/pair_n_in/pair_n_in.sch and cells/pair_p_in/pair_p_in.sch). A rising gate lowers its own drain in both types, so a behavioural source that drives V(INP) - V(INN) from V(DP) - V(DN) with a gain of 10^5, split equally around the common mode, closes a negative feedback loop. The loop settles where the outputs are equal, and the bench prints that input difference as `offset_mv`. The sign is V(INP) - V(INN): a positive offset means that INP must stand above INN to balance the drains.

The loop drives the input through a tanh bounded at 0.1 V. Without the bound, pair_p_in at ss_hot settled at an operating point with the gates at tens of kV in all three samples tried. An offset beyond the bound leaves the outputs apart, and the residual check below fails.

After the closed-loop point the loop is opened, the input held at the offset found and moved by 1 mV each way, which gives the open-loop gain from the input difference to the output difference. The bench stops when that gain is not positive, as it is with the drains crossed. It also fails when either check misses:

- The output difference left at the offset, divided by the gain, must be within 1 uV at the input. It was 0.04 uV at most in every run below.
- Each drain must stand at or beyond its gate (above it for NMOS, below it for PMOS), which keeps the device saturated whatever its threshold. The loads leave 0.95 V (NMOS) and 0.15 V (PMOS) at tt.

The bench prints, for each side, the drain current from its load, VGS, VDS and the drain-gate voltage, then V(TAIL), the gain, the residual and the offset. All voltages are magnitudes in the sense of the device type.

The tests in tests/test_pair_offset.py run the bench on stand-in pairs of kit devices (tests/cases/pair_offset, written by standins.py). At tt, 5 mV in series with the gate of A gives +5.0000 mV on both types, a 10 % wider A gives -5.71 mV on NMOS and +14.00 mV on PMOS, and 150 mV in the gate fails the residual check.

## How signoff samples

The row's figure is the bench figure of each sample, and signoff reports the mean minus and plus three sigma. A row with `samples = 30` and no `corners` is run at tt alone, with `.option seed=1` to `seed=30` in the headers of samples 1 to 30, and the kit's `_mismatch` libraries. The offset benches, which serve only the match_ rows, ran 30 times at tt and never at ss_hot or ff_cold, nor without mismatch. The mirror benches ran at the three corners without mismatch for the ratio rows and 30 times at tt for the match_ rows. The spec check took 58 s on 2 cores with the four new rows and 11 s without them, on the same build.

The mirror bench runs two decks per sample. Both read the same header and seed, and in the first five samples the gate voltage of the second deck stayed 3.33 mV to 3.40 mV above that of the first, while the gate voltage itself spread over 3.3 mV across those samples. The two decks therefore see the same mismatch.

## Results

`make test` on commit f552786 (the whole signoff run, tt, seeds 1 to 30):

| row | figure | mean | sigma | mean - 3 sigma | mean + 3 sigma | limit | status |
|---|---|---|---|---|---|---|---|
| match_pair_n_offset | offset_n.offset_mv | 0.790 mV | 2.947 mV | -8.049 mV | 9.630 mV | -3 to 3 mV | missed |
| match_pair_p_offset | offset_p.offset_mv | 0.136 mV | 2.219 mV | -6.520 mV | 6.792 mV | -3 to 3 mV | missed |
| match_mirror_n | mirror_n.err_signed_pct | -0.246 % | 2.581 % | -7.990 % | 7.498 % | -3 to 3 % | missed |
| match_mirror_p | mirror_p.err_signed_pct | 0.070 % | 0.994 % | -2.912 % | 3.052 % | -3 to 3 % | missed |

The gain was 10.50 (NMOS) and 1.93 (PMOS), each side carried 10.00 uA, and the least drain-gate voltage over the samples was 0.947 V and 0.147 V. The mirror rows take the signed error of the output with the larger error in each sample. The two outputs share the reference, so that figure spreads wider than either output alone (2.09 % and 2.28 % for mirror_n_bias in the same 30 samples).

The cells were not resized. Commit f417691, before the mirror units were put in the order 1 2 2 1 0 2 1 1 2, gave the same pair figures and 2.181 % and 0.878 % for the mirror rows, when match_mirror_p was met by 0.045 %. The devices are the same in both orders. We take the change to come from the order of the instances in the extracted netlist, which decides the deviations that each instance draws under a given seed, but we have not checked this. The two sigmas of match_mirror_p differ by 13 %, about the standard error of a 30-sample sigma, and the row sits at its limit either way.

## Hand figure

The kit's mismatch is in `sg13g2_moshv_mismatch.lib` and `sg13g2_moshv_mod_mismatch.lib` under `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models`, which the `mos_tt_mismatch` section of `cornerMOShv.lib` includes. Every instance of sg13_hv_nmos or sg13_hv_pmos draws its own deviations with `agauss`, one sigma each:

| instance parameter | one sigma | sg13_hv_nmos | sg13_hv_pmos |
|---|---|---|---|
| delvto (threshold) | `*_delvto_mm / sqrt(m l w)`, w and l in um | 7 mV um (A_VT) | 4.5 mV um |
| factuo (mobility factor) | `*_factuo_mm / sqrt(m l w)` | 0.5 % um (A_beta) | 0.4 % um |
| w | `*_dw_mm`, not scaled | 3 nm | 3 nm |
| l | `*_dl_mm`, not scaled | 3 nm | 3 nm |

Magic extracts every finger as an instance of its own (2 um x 1 um for the pairs, w/2 x l for the mirror units), so the width and length terms average over the fingers like the others. For a finger of area A, sigma(VT) = A_VT / sqrt(A) and sigma(beta)/beta = sqrt((A_beta / sqrt(A))^2 + (dW/W)^2 + (dL/L)^2). With n fingers a side, the pair offset is sqrt(2/n) times sqrt(sigma(VT)^2 + (sigma(beta)/beta / (gm/ID))^2). A mirror output of k units against a reference of r units, two fingers a unit, has sqrt(1/(2r) + 1/(2k)) times sqrt((gm/ID sigma(VT))^2 + (sigma(beta)/beta)^2), with the cascodes left out.

`runs/pelgrom.py` reads the four parameters from the kit, checks that the model file still applies them in these forms, reads the sizes from the cell schematics and takes gm/ID from one kit device at nominal tt. A pair side is biased at 10 uA with its gate at the common mode, its drain where the bench's load puts it and its bulk on the rail. A mirror unit is diode-connected at 5 uA with source and bulk on the rail. tests/test_pelgrom.py covers it.

| cell | fingers | gm/ID 1/V | VT term | beta term | hand sigma |
|---|---|---|---|---|---|
| pair_n_in | 4 of 2 x 1 um a side | 11.57 | 3.500 mV | 0.345 % (0.298 mV) | 3.513 mV |
| pair_p_in | 4 of 2 x 1 um a side | 6.46 | 2.250 mV | 0.310 % (0.480 mV) | 2.301 mV |
| mirror_n_bias, each output | 2 and 8 of 2 x 2 um | 7.88 | 2.767 mV (2.182 %) | 0.259 % | 2.197 % |
| mirror_p_bias, each output | 2 and 8 of 4 x 2 um | 6.37 | 1.258 mV (0.802 %) | 0.173 % | 0.820 % |

Against the sampled sigma at tt, of the signoff run above and of `signoff sim signoff/refdrv.toml BENCH --corner tt --samples 300` (seeds 1 to 300). The offset runs of 300 samples were made on f417691 and the mirror runs on f552786:

| cell, figure | hand | 30 samples | ratio | 300 samples | ratio |
|---|---|---|---|---|---|
| pair_n_in, offset | 3.513 mV | 2.947 mV | 0.84 | 3.465 mV | 0.99 |
| pair_p_in, offset | 2.301 mV | 2.219 mV | 0.96 | 2.498 mV | 1.09 |
| mirror_n_bias, OUT1 | 2.197 % | 2.09 % | 0.95 | 2.01 % | 0.91 |
| mirror_n_bias, OUT2 | 2.197 % | 2.28 % | 1.04 | 2.06 % | 0.94 |
| mirror_p_bias, OUT1 | 0.820 % | 0.872 % | 1.06 | 0.79 % | 0.96 |
| mirror_p_bias, OUT2 | 0.820 % | 0.764 % | 0.93 | 0.824 % | 1.00 |

A sigma from 30 samples has a standard error of about 13 %, and the 30-sample figures lie from 16 % under to 6 % over the hand figure. At 300 samples (standard error about 4 %) the figures lie within 9 % of the hand figure. pair_p_in comes out 9 % above it and mirror_n_bias 6 % to 9 % under it, and we have not found the reason for either. The errors that this comparison must catch, such as a lost sqrt(2) between the two sides or the area of one finger taken for a whole side, would move the hand figure by a factor of 1.4 or 2.

## Other corners

signoff does not sample ss_hot or ff_cold for these rows. `signoff sim signoff/refdrv.toml offset_n offset_p --corner tt,ss_hot,ff_cold --samples 30 -j 2` on f417691 gives nearly the same spread at every corner, because the threshold term dominates:

| cell | corner | mean | sigma | gain | least drain-gate V |
|---|---|---|---|---|---|
| pair_n_in | tt | 0.790 mV | 2.947 mV | 10.50 | 0.947 |
| pair_n_in | ss_hot | 0.783 mV | 2.965 mV | 8.24 | 0.747 |
| pair_n_in | ff_cold | 0.793 mV | 2.939 mV | 12.31 | 1.147 |
| pair_p_in | tt | 0.136 mV | 2.219 mV | 1.93 | 0.147 |
| pair_p_in | ss_hot | 0.135 mV | 2.248 mV | 1.58 | 0.147 |
| pair_p_in | ff_cold | 0.136 mV | 2.205 mV | 2.21 | 0.147 |
