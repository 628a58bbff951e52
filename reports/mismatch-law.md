<!-- Written by python3 -m clover_sigma law-report from run pairs-main-20261221-2135; do not edit -->
# Mismatch law

We fitted the threshold mismatch law of each device kind from our own pair decks in run pairs-main-20261221-2135 (section tt_mm, seed 27449). Each size has 1000 pairs in 4 decks with their own seeds, so a pair sigma carries a sampling error of about 2.2%. Every device sits at |Vds| = 50 mV and |Vgs| 200 mV above the mean |vth| of its deck, and its threshold is the model's own vth at that operating point. The threshold difference of a pair gives the pair sigma, and a device's own sigma is the pair sigma over sqrt(2).

The law of a continuous kind is A_VT / sqrt(W L) (1 + c_L / L) (1 + c_W / W) (1 + c_A / (W L)) with the area exponent fixed at one half, after the survey's sections on effective lengths and on higher regression order for the area term (Mismatch Modeling of MOS Transistors for Deep Sub-micron Technologies). It is fitted to the least relative error over every size. special_nfet_01v8 has two bins only, so its law is the area term alone, fitted at the cells' size 0.36/0.15. Its mismatch moves vth0, voff and toxe with draws of their own, so its law is an effective one at this bias.

## Written law

The guide's A_VT is the figure of Random Offset in CMOS IC Design (Designer's Guide, Threshold Voltage Mismatch) as Monte Carlo on an Amplifier's Offset (Pelgrom's Law) gives it for sky130. It is shown for comparison and is not a pass mark.

| kind | A_VT (mV um) | c_L (um) | c_W (um) | c_A (um2) | guide's A_VT (mV um) |
|---|---|---|---|---|---|
| nfet_01v8 | 4.508 | 0.0615 | 0.2987 | 0.0501 | 4.75 |
| pfet_01v8_hvt | 7.806 | -0.0038 | 0.0085 | 0.0016 | 8.28 |
| pfet_01v8 | 8.505 | -0.0111 | -0.0168 | 0.0079 | 8.28 |
| special_nfet_01v8 | 6.852 | 0.0000 | 0.0000 | 0.0000 | 4.75 |

## Pair data and the law

![pair sigma against 1/sqrt(W L)](mismatch-law.png)

Held-out sizes are the cells' own, read from their extracted netlists, except for pfet_01v8, which no cell uses. The written law is fitted on every size. The current readout is the sigma of the pairs' drain-current difference over their mean gm, the Vgs shift that a current readout would give, and its factor is that sigma over the threshold's. It is reported, not used.

| kind | W/L (um) | role | pair sigma (mV) | written law (mV) | law error | current readout (mV) | factor | correlation |
|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | 0.5/0.15 | fitting | 62.674 | 61.851 | -1.3% | 65.623 | 1.047 | +0.002 |
| nfet_01v8 | 0.42/0.3 | fitting | 36.159 | 36.601 | +1.2% | 35.998 | 0.996 | -0.037 |
| nfet_01v8 | 0.5/1.5 | fitting | 9.192 | 9.234 | +0.5% | 9.219 | 1.003 | -0.041 |
| nfet_01v8 | 1.5/0.15 | fitting | 19.499 | 19.650 | +0.8% | 19.382 | 0.994 | -0.004 |
| nfet_01v8 | 2/0.7 | fitting | 5.181 | 4.934 | -4.8% | 5.137 | 0.991 | -0.048 |
| nfet_01v8 | 5.5/0.15 | fitting | 7.751 | 7.827 | +1.0% | 7.185 | 0.927 | +0.010 |
| nfet_01v8 | 6/3 | fitting | 1.114 | 1.141 | +2.5% | 1.132 | 1.017 | +0.082 |
| nfet_01v8 | 0.42/0.15 | held out | 76.722 | 77.806 | +1.4% | 81.922 | 1.068 | +0.020 |
| nfet_01v8 | 0.64/0.15 | held out | 45.402 | 45.799 | +0.9% | 46.256 | 1.019 | +0.014 |
| nfet_01v8 | 0.65/0.15 | held out | 46.168 | 44.984 | -2.6% | 47.054 | 1.019 | +0.005 |
| pfet_01v8_hvt | 0.5/0.15 | fitting | 29.201 | 28.843 | -1.2% | 23.642 | 0.810 | -0.031 |
| pfet_01v8_hvt | 0.42/0.3 | fitting | 22.439 | 22.426 | -0.1% | 20.372 | 0.908 | -0.023 |
| pfet_01v8_hvt | 0.5/1.5 | fitting | 9.139 | 9.163 | +0.3% | 9.133 | 0.999 | -0.023 |
| pfet_01v8_hvt | 1.5/0.15 | fitting | 16.108 | 16.244 | +0.8% | 13.379 | 0.831 | +0.023 |
| pfet_01v8_hvt | 2/0.7 | fitting | 6.679 | 6.597 | -1.2% | 6.698 | 1.003 | -0.017 |
| pfet_01v8_hvt | 5.5/0.15 | fitting | 8.352 | 8.406 | +0.6% | 6.901 | 0.826 | +0.026 |
| pfet_01v8_hvt | 6/3 | fitting | 1.819 | 1.840 | +1.2% | 1.903 | 1.046 | +0.008 |
| pfet_01v8_hvt | 0.42/0.15 | held out | 31.370 | 31.692 | +1.0% | 25.408 | 0.810 | -0.022 |
| pfet_01v8_hvt | 0.42/0.18 | held out | 28.312 | 28.939 | +2.2% | 23.212 | 0.820 | +0.007 |
| pfet_01v8_hvt | 0.64/0.15 | held out | 26.001 | 25.288 | -2.7% | 21.174 | 0.814 | -0.029 |
| pfet_01v8_hvt | 0.64/0.18 | held out | 23.614 | 23.122 | -2.1% | 19.854 | 0.841 | -0.037 |
| pfet_01v8_hvt | 0.84/0.15 | held out | 21.221 | 21.921 | +3.3% | 17.478 | 0.824 | +0.006 |
| pfet_01v8_hvt | 0.84/0.18 | held out | 20.349 | 20.056 | -1.4% | 17.312 | 0.851 | -0.012 |
| pfet_01v8_hvt | 1/0.15 | held out | 19.998 | 20.019 | +0.1% | 16.592 | 0.830 | -0.029 |
| pfet_01v8_hvt | 1/0.18 | held out | 18.546 | 18.323 | -1.2% | 15.899 | 0.857 | -0.012 |
| pfet_01v8 | 0.5/0.15 | fitting | 30.176 | 30.736 | +1.9% | 24.942 | 0.827 | +0.023 |
| pfet_01v8 | 0.42/0.3 | fitting | 23.475 | 23.548 | +0.3% | 21.287 | 0.907 | +0.001 |
| pfet_01v8 | 0.5/1.5 | fitting | 9.540 | 9.521 | -0.2% | 9.505 | 0.996 | +0.042 |
| pfet_01v8 | 1.5/0.15 | fitting | 17.297 | 16.999 | -1.7% | 14.386 | 0.832 | +0.001 |
| pfet_01v8 | 2/0.7 | fitting | 7.134 | 7.055 | -1.1% | 7.147 | 1.002 | -0.026 |
| pfet_01v8 | 5.5/0.15 | fitting | 8.474 | 8.729 | +3.0% | 7.152 | 0.844 | +0.086 |
| pfet_01v8 | 6/3 | fitting | 1.974 | 1.993 | +0.9% | 2.047 | 1.037 | +0.005 |
| pfet_01v8 | 1/0.15 | held out | 21.788 | 21.054 | -3.4% | 17.777 | 0.816 | +0.028 |
| special_nfet_01v8 | 0.36/0.15 | fitting | 29.486 | 29.486 | -0.0% | 34.572 | 1.172 | -0.021 |
| special_nfet_01v8 | 0.4/0.17 | check | 24.708 | 26.276 | +6.3% | 28.091 | 1.137 | +0.008 |

## Held-out gate

The gate refits each kind on its fitting sizes alone and requires every held-out pair sigma within 10%. For special_nfet_01v8 the refit is its law at 0.36/0.15 and the held-out size is its check size in the other bin. The gate runs in CI.

| kind | W/L (um) | measured (mV) | refit (mV) | error | verdict |
|---|---|---|---|---|---|
| nfet_01v8 | 0.42/0.15 | 76.722 | 78.038 | +1.7% | pass |
| nfet_01v8 | 0.64/0.15 | 45.402 | 45.860 | +1.0% | pass |
| nfet_01v8 | 0.65/0.15 | 46.168 | 45.042 | -2.4% | pass |
| pfet_01v8_hvt | 0.42/0.15 | 31.370 | 32.095 | +2.3% | pass |
| pfet_01v8_hvt | 0.42/0.18 | 28.312 | 29.227 | +3.2% | pass |
| pfet_01v8_hvt | 0.64/0.15 | 26.001 | 25.419 | -2.2% | pass |
| pfet_01v8_hvt | 0.64/0.18 | 23.614 | 23.211 | -1.7% | pass |
| pfet_01v8_hvt | 0.84/0.15 | 21.221 | 21.959 | +3.5% | pass |
| pfet_01v8_hvt | 0.84/0.18 | 20.349 | 20.076 | -1.3% | pass |
| pfet_01v8_hvt | 1/0.15 | 19.998 | 20.018 | +0.1% | pass |
| pfet_01v8_hvt | 1/0.18 | 18.546 | 18.314 | -1.2% | pass |
| pfet_01v8 | 1/0.15 | 21.788 | 20.837 | -4.4% | pass |
| special_nfet_01v8 | 0.4/0.17 | 24.708 | 26.276 | +6.3% | pass |

The worst held-out error is +6.3% (special_nfet_01v8 0.4/0.17). The largest correlation between the two devices of a pair is +0.086 (pfet_01v8 5.5/0.15), against 3/sqrt(1000) = 0.095, so the covariance term of the first-order sum is taken as zero, as every device draws its own AGAUSS.
