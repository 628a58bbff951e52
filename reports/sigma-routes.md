<!-- Written by python3 -m clover_sigma routes-report from runs main-20261221-2135 and validation-main-20261221-2135; do not edit -->
# Sigma routes

The written sigma tables come from the first-order sensitivity route, after the method of moments of Mismatch Modeling of MOS Transistors for Deep Sub-micron Technologies (Consideration of Correlations Between Parameters) and the propagation of uncorrelated uncertainties of Random Offset in CMOS IC Design (Statistics Math). Every device's delvto is moved by +sigma and -sigma of its own law on top of its nominal delvto, one copy of the cell for each move and one nominal copy, in the tt section. A device's term is half the difference of its two copies, and sigma is the root of the sum of the squared terms, because every device draws its own AGAUSS and the covariance term is zero. The route fills every point of every table, at the side state whose delay is written.

## Against Monte Carlo on the subgrid

Run main-20261221-2135 also ran 200 Monte Carlo samples (section tt_mm) on the 3 x 3 subgrid. A 200-sample sigma carries a sampling error of about 5.0%. Over 1224 table entries the median of |sensitivity / Monte Carlo - 1| is 3.4% and the greatest 40.2%.

![sensitivity against Monte Carlo](sigma-routes.png)

The 13 entries below differ by more than 20%, four or more standard errors of the Monte Carlo sigma, and the route reads 12 of them low. Beside each stand the route's second-order figures there (next section): sigma with the second-order variance added, and the mean shift.

| cell | arc | table | input transition | load | sensitivity (ps) | Monte Carlo (ps) | difference | with second order (ps) | difference | mean shift (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__xor2_1 | A-X@(!B) | fall_transition | 1.5 | 0.0005 | 0.120 | 0.200 | -40.2% | 0.185 | -7.7% | -0.029 |
| sky130_fd_sc_hd__clkinv_4 | A-Y | fall_transition | 0.122474 | 0.0005 | 0.120 | 0.197 | -39.0% | 0.170 | -13.9% | +0.142 |
| sky130_fd_sc_hd__nand3_2 | C-Y | fall_transition | 1.5 | 0.0114022 | 1.123 | 1.751 | -35.9% | 1.689 | -3.6% | +0.781 |
| sky130_fd_sc_hdll__nand3_2 | B-Y@(A&C) | fall_transition | 1.5 | 0.0098398 | 1.461 | 2.264 | -35.5% | 1.911 | -15.6% | +0.794 |
| sky130_fd_sc_hd__clkinv_4 | A-Y | rise_transition | 0.122474 | 0.0005 | 0.035 | 0.052 | -31.6% | 0.046 | -11.7% | -0.015 |
| sky130_fd_sc_hdll__nand3_2 | B-Y@(A&C) | fall_transition | 1.5 | 0.0005 | 1.733 | 2.470 | -29.8% | 2.201 | -10.9% | +0.913 |
| sky130_fd_sc_hdll__nand3_2 | C-Y@(A&B) | fall_transition | 1.5 | 0.0098398 | 1.072 | 1.526 | -29.7% | 1.624 | +6.4% | +0.733 |
| sky130_fd_sc_hd__nand3_2 | C-Y | fall_transition | 1.5 | 0.0005 | 1.716 | 2.375 | -27.7% | 2.237 | -5.8% | +0.918 |
| sky130_fd_sc_hd__mux2_1 | S-X[negative_unate] | rise_transition | 1.5 | 0.0005 | 0.400 | 0.531 | -24.7% | 0.414 | -22.0% | +0.077 |
| sky130_fd_sc_hd__nand3_2 | B-Y | fall_transition | 1.5 | 0.0114022 | 1.727 | 2.248 | -23.2% | 2.106 | -6.3% | +0.785 |
| sky130_fd_sc_hd__nand3_2 | B-Y | fall_transition | 1.5 | 0.0005 | 1.607 | 2.028 | -20.7% | 2.047 | +0.9% | +0.906 |
| sky130_fd_sc_hd__clkinv_4 | A-Y | fall_transition | 1.5 | 0.0005 | 1.968 | 2.470 | -20.3% | 2.408 | -2.5% | +1.917 |
| sky130_fd_sc_hdll__mux2_1 | S-X@(!A0&A1) | rise_transition | 1.5 | 0.0005 | 0.627 | 0.508 | +23.5% | 0.679 | +33.6% | +0.268 |

With the second-order variance added, 11 of the 12 entries that the route reads low come within 20% of Monte Carlo.

## Second-order terms

The same two moved copies of each device give its second-order term, half of (d+ + d- - 2 d0). For a normal draw the variance that these terms add is twice the sum of their squares and the mean shift is their sum. Fingers in parallel (one model, the same gate and bulk, the same drain and source nets) interact as well, so one more pair of copies moves each group of fingers whole on the 3 x 3 subgrid. The group's second difference less its diagonal terms is the sum of its cross terms, which are taken as equal because the fingers are alike, and each adds half its square to the variance. Cross terms between groups and between single devices are not measured. The written sigma stays first order.

Run main-20261221-2135 gave them for 10 cells. The table gives, for every table whose second-order variance reaches 2% of the first-order variance somewhere on the subgrid, the point where it is greatest, the share of the diagonal terms in it, and the mean shift there.

| cell | arc | table | input transition | load | first order (ps) | second-order share | of it diagonal | mean shift (ps) |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__xor2_1 | A-X@(!B) | fall_transition | 1.5 | 0.0005 | 0.120 | 138.6% | 100% | -0.029 |
| sky130_fd_sc_hdll__nand3_2 | C-Y@(A&B) | fall_transition | 1.5 | 0.0098398 | 1.072 | 129.4% | 48% | +0.733 |
| sky130_fd_sc_hd__nand3_2 | C-Y | fall_transition | 1.5 | 0.0114022 | 1.123 | 126.1% | 48% | +0.781 |
| sky130_fd_sc_hd__clkinv_4 | A-Y | fall_transition | 0.122474 | 0.0005 | 0.120 | 99.0% | 70% | +0.142 |
| sky130_fd_sc_hdll__clkinv_4 | A-Y | fall_transition | 0.122474 | 0.0005 | 0.121 | 84.0% | 77% | +0.138 |
| sky130_fd_sc_hdll__nand3_2 | B-Y@(A&C) | fall_transition | 1.5 | 0.0098398 | 1.461 | 71.0% | 43% | +0.794 |
| sky130_fd_sc_hd__clkinv_4 | A-Y | rise_transition | 0.122474 | 0.0005 | 0.035 | 66.6% | 76% | -0.015 |
| sky130_fd_sc_hd__nand3_2 | B-Y | fall_transition | 1.5 | 0.0005 | 1.607 | 62.1% | 50% | +0.906 |
| sky130_fd_sc_hd__mux2_1 | S-X[positive_unate] | rise_transition | 1.5 | 0.0005 | 0.624 | 29.8% | 100% | -0.485 |
| sky130_fd_sc_hdll__mux2_1 | A1-X@(!A0&S) | rise_transition | 1.5 | 0.0005 | 0.528 | 26.5% | 100% | +0.389 |
| sky130_fd_sc_hdll__nand3_2 | A-Y@(B&C) | fall_transition | 1.5 | 0.0098398 | 2.408 | 20.7% | 40% | +0.724 |
| sky130_fd_sc_hdll__mux2_1 | S-X@(!A0&A1) | rise_transition | 1.5 | 0.0005 | 0.627 | 17.1% | 100% | +0.268 |
| sky130_fd_sc_hdll__nand3_2 | A-Y@(B&C) | rise_transition | 0.122474 | 0.0005 | 0.109 | 16.7% | 73% | +0.040 |
| sky130_fd_sc_hdll__mux2_1 | S-X@(A0&!A1) | rise_transition | 1.5 | 0.0005 | 0.694 | 14.9% | 100% | +0.370 |
| sky130_fd_sc_hd__nand3_2 | A-Y | fall_transition | 1.5 | 0.0005 | 1.960 | 13.2% | 72% | +0.677 |
| sky130_fd_sc_hdll__mux2_1 | A1-X@(A0&S) | fall_transition | 1.5 | 0.0077071 | 1.273 | 13.2% | 100% | +0.402 |
| sky130_fd_sc_hdll__clkinv_4 | A-Y | rise_transition | 1.5 | 0.0165107 | 3.059 | 13.0% | 96% | -1.541 |
| sky130_fd_sc_hdll__mux2_1 | A0-X@(A1&!S) | fall_transition | 1.5 | 0.0077071 | 1.211 | 12.3% | 100% | +0.332 |
| sky130_fd_sc_hdll__clkinv_4 | A-Y | cell_rise | 1.5 | 0.0005 | 7.766 | 11.3% | 93% | +3.351 |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(A1&!A2) | fall_transition | 0.122474 | 0.0049377 | 0.448 | 10.4% | 100% | +0.089 |
| sky130_fd_sc_hd__mux2_1 | A1-X | fall_transition | 1.5 | 0.00930174 | 1.371 | 9.3% | 100% | +0.352 |
| sky130_fd_sc_hdll__mux2_1 | A0-X@(!A1&!S) | fall_transition | 1.5 | 0.0005 | 0.778 | 8.9% | 100% | -0.149 |
| sky130_fd_sc_hd__clkinv_4 | A-Y | cell_rise | 1.5 | 0.0005 | 13.489 | 8.6% | 88% | +4.948 |
| sky130_fd_sc_hd__xor2_1 | A-X[positive_unate] | fall_transition | 1.5 | 0.0005 | 0.539 | 8.4% | 100% | +0.169 |
| sky130_fd_sc_hd__a21oi_1 | A1-Y | rise_transition | 1.5 | 0.00608965 | 1.276 | 8.2% | 100% | -0.215 |
| sky130_fd_sc_hd__mux2_1 | A0-X | fall_transition | 1.5 | 0.00930174 | 1.402 | 8.0% | 100% | +0.307 |
| sky130_fd_sc_hd__xor2_1 | A-X[positive_unate] | rise_transition | 1.5 | 0.0005 | 0.625 | 7.4% | 100% | +0.253 |
| sky130_fd_sc_hd__mux2_1 | S-X[negative_unate] | rise_transition | 1.5 | 0.0005 | 0.400 | 7.2% | 100% | +0.077 |
| sky130_fd_sc_hd__xor2_1 | B-X[negative_unate] | rise_transition | 1.5 | 0.00620138 | 1.311 | 6.5% | 100% | -0.153 |
| sky130_fd_sc_hd__mux2_1 | S-X[positive_unate] | fall_transition | 1.5 | 0.00930174 | 1.062 | 5.6% | 100% | -0.051 |
| sky130_fd_sc_hd__xor2_1 | B-X[positive_unate] | rise_transition | 1.5 | 0.0005 | 0.597 | 4.8% | 100% | -0.110 |
| sky130_fd_sc_hd__mux2_1 | A1-X | rise_transition | 1.5 | 0.0005 | 0.712 | 4.6% | 100% | +0.178 |
| sky130_fd_sc_hdll__mux2_1 | S-X@(!A0&A1) | fall_transition | 1.5 | 0.0077071 | 1.490 | 4.6% | 100% | +0.280 |
| sky130_fd_sc_hd__a21oi_1 | A2-Y | rise_transition | 1.5 | 0.00608965 | 1.618 | 4.6% | 100% | -0.210 |
| sky130_fd_sc_hdll__nand3_2 | C-Y@(A&B) | rise_transition | 1.5 | 0.0098398 | 2.008 | 4.3% | 78% | -0.202 |
| sky130_fd_sc_hdll__xor2_1 | B-X@(!A) | fall_transition | 1.5 | 0.0049724 | 0.884 | 4.3% | 100% | +0.027 |
| sky130_fd_sc_hdll__mux2_1 | A1-X@(!A0&S) | fall_transition | 1.5 | 0.0005 | 0.706 | 4.2% | 100% | +0.019 |
| sky130_fd_sc_hdll__nand3_2 | B-Y@(A&C) | rise_transition | 1.5 | 0.0098398 | 2.083 | 4.2% | 87% | -0.240 |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(!A1&!A2) | fall_transition | 0.122474 | 0.0049377 | 0.172 | 4.1% | 100% | -0.025 |
| sky130_fd_sc_hd__mux2_1 | A0-X | rise_transition | 1.5 | 0.0005 | 0.753 | 4.0% | 100% | -0.236 |
| sky130_fd_sc_hd__xor2_1 | A-X[negative_unate] | rise_transition | 1.5 | 0.00620138 | 1.667 | 3.9% | 100% | -0.158 |
| sky130_fd_sc_hdll__xor2_1 | B-X@(A) | fall_transition | 0.122474 | 0.0005 | 0.542 | 3.7% | 100% | +0.104 |
| sky130_fd_sc_hd__a21oi_1 | A2-Y | fall_transition | 0.122474 | 0.0005 | 0.287 | 3.7% | 100% | +0.040 |
| sky130_fd_sc_hdll__mux2_1 | A1-X@(A0&S) | rise_transition | 1.5 | 0.0005 | 2.508 | 3.6% | 100% | -0.251 |
| sky130_fd_sc_hdll__mux2_1 | A0-X@(A1&!S) | rise_transition | 1.5 | 0.0005 | 1.650 | 3.6% | 100% | -0.163 |
| sky130_fd_sc_hdll__mux2_1 | A0-X@(!A1&!S) | rise_transition | 1.5 | 0.0005 | 0.579 | 3.5% | 100% | -0.179 |
| sky130_fd_sc_hd__nand3_2 | A-Y | rise_transition | 0.122474 | 0.0005 | 0.093 | 3.4% | 52% | -0.018 |
| sky130_fd_sc_hdll__clkinv_4 | A-Y | cell_fall | 1.5 | 0.0005 | 23.825 | 3.4% | 63% | -4.803 |
| sky130_fd_sc_hd__clkinv_4 | A-Y | cell_fall | 1.5 | 0.0005 | 28.794 | 3.4% | 63% | -5.713 |
| sky130_fd_sc_hd__nand3_2 | C-Y | rise_transition | 1.5 | 0.0114022 | 3.241 | 2.7% | 81% | -0.304 |
| sky130_fd_sc_hd__xor2_1 | A-X[negative_unate] | fall_transition | 0.122474 | 0.0005 | 0.402 | 2.6% | 100% | +0.049 |
| sky130_fd_sc_hd__nand3_2 | B-Y | rise_transition | 1.5 | 0.0114022 | 3.455 | 2.6% | 82% | -0.350 |
| sky130_fd_sc_hd__mux2_1 | S-X[negative_unate] | fall_transition | 1.5 | 0.0005 | 1.100 | 2.2% | 100% | -0.189 |
| sky130_fd_sc_hdll__xor2_1 | B-X@(!A) | rise_transition | 1.5 | 0.0005 | 1.258 | 2.2% | 100% | +0.255 |
| sky130_fd_sc_hdll__a21oi_1 | A2-Y@(A1&!B1) | fall_transition | 0.122474 | 0.0005 | 0.632 | 2.1% | 100% | +0.066 |

| cell | finger groups moved whole |
|---|---|
| sky130_fd_sc_hd__clkinv_4 | X0 X3 X4 X6 X8 X9; X1 X2 X5 X7 |
| sky130_fd_sc_hd__nand3_2 | X0 X2; X1 X3; X4 X10; X5 X11; X6 X9; X7 X8 |
| sky130_fd_sc_hd__a21oi_1 | none |
| sky130_fd_sc_hd__mux2_1 | none |
| sky130_fd_sc_hd__xor2_1 | none |
| sky130_fd_sc_hdll__clkinv_4 | X0 X6 X7 X9; X1 X2 X3 X4 X5 X8 |
| sky130_fd_sc_hdll__nand3_2 | X0 X1; X2 X9; X3 X6; X4 X10; X5 X7; X8 X11 |
| sky130_fd_sc_hdll__a21oi_1 | none |
| sky130_fd_sc_hdll__mux2_1 | none |
| sky130_fd_sc_hdll__xor2_1 | none |

## Validation

Run validation-main-20261221-2135 ran 200 Monte Carlo samples (seed 40961) at the validation points, and the sensitivity route at the four grid points around each, interpolated as OpenSTA reads the table. The written table equals the route there. Each entry must agree with Monte Carlo within 15% of the entry or 1 ps. The standard error is that of the Monte Carlo sigma, sigma / sqrt(2 (n - 1)).

| cell | arc | table | input transition | load | route (ps) | Monte Carlo (ps) | standard error (ps) | verdict |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_4 | A-Y | cell_rise | 0.1 | 0.01 | 0.499 | 0.499 | 0.025 | pass |
| sky130_fd_sc_hd__clkinv_4 | A-Y | cell_fall | 0.1 | 0.01 | 2.884 | 3.055 | 0.153 | pass |
| sky130_fd_sc_hd__clkinv_4 | A-Y | rise_transition | 0.1 | 0.01 | 0.075 | 0.057 | 0.003 | pass |
| sky130_fd_sc_hd__clkinv_4 | A-Y | fall_transition | 0.1 | 0.01 | 0.181 | 0.201 | 0.010 | pass |
| sky130_fd_sc_hd__nand3_2 | A-Y | cell_rise | 0.1 | 0.006 | 0.985 | 0.959 | 0.048 | pass |
| sky130_fd_sc_hd__nand3_2 | A-Y | cell_fall | 0.1 | 0.006 | 2.315 | 2.102 | 0.105 | pass |
| sky130_fd_sc_hd__nand3_2 | A-Y | rise_transition | 0.1 | 0.006 | 0.544 | 0.543 | 0.027 | pass |
| sky130_fd_sc_hd__nand3_2 | A-Y | fall_transition | 0.1 | 0.006 | 0.652 | 0.638 | 0.032 | pass |
| sky130_fd_sc_hd__nand3_2 | B-Y | cell_rise | 0.1 | 0.006 | 1.187 | 1.173 | 0.059 | pass |
| sky130_fd_sc_hd__nand3_2 | B-Y | cell_fall | 0.1 | 0.006 | 2.457 | 2.468 | 0.124 | pass |
| sky130_fd_sc_hd__nand3_2 | B-Y | rise_transition | 0.1 | 0.006 | 0.818 | 0.772 | 0.039 | pass |
| sky130_fd_sc_hd__nand3_2 | B-Y | fall_transition | 0.1 | 0.006 | 0.803 | 0.787 | 0.039 | pass |
| sky130_fd_sc_hd__nand3_2 | C-Y | cell_rise | 0.1 | 0.006 | 1.378 | 1.411 | 0.071 | pass |
| sky130_fd_sc_hd__nand3_2 | C-Y | cell_fall | 0.1 | 0.006 | 2.559 | 2.556 | 0.128 | pass |
| sky130_fd_sc_hd__nand3_2 | C-Y | rise_transition | 0.1 | 0.006 | 1.041 | 1.036 | 0.052 | pass |
| sky130_fd_sc_hd__nand3_2 | C-Y | fall_transition | 0.1 | 0.006 | 0.908 | 0.917 | 0.046 | pass |
| sky130_fd_sc_hd__a21oi_1 | A1-Y | cell_rise | 0.1 | 0.004 | 2.433 | 2.356 | 0.118 | pass |
| sky130_fd_sc_hd__a21oi_1 | A1-Y | cell_fall | 0.1 | 0.004 | 3.424 | 3.327 | 0.167 | pass |
| sky130_fd_sc_hd__a21oi_1 | A1-Y | rise_transition | 0.1 | 0.004 | 1.923 | 1.846 | 0.093 | pass |
| sky130_fd_sc_hd__a21oi_1 | A1-Y | fall_transition | 0.1 | 0.004 | 0.994 | 0.938 | 0.047 | pass |
| sky130_fd_sc_hd__a21oi_1 | A2-Y | cell_rise | 0.1 | 0.004 | 2.807 | 2.581 | 0.129 | pass |
| sky130_fd_sc_hd__a21oi_1 | A2-Y | cell_fall | 0.1 | 0.004 | 3.587 | 3.379 | 0.169 | pass |
| sky130_fd_sc_hd__a21oi_1 | A2-Y | rise_transition | 0.1 | 0.004 | 2.340 | 2.166 | 0.109 | pass |
| sky130_fd_sc_hd__a21oi_1 | A2-Y | fall_transition | 0.1 | 0.004 | 1.407 | 1.416 | 0.071 | pass |
| sky130_fd_sc_hd__a21oi_1 | B1-Y | cell_rise | 0.1 | 0.004 | 2.669 | 2.513 | 0.126 | pass |
| sky130_fd_sc_hd__a21oi_1 | B1-Y | cell_fall | 0.1 | 0.004 | 3.214 | 3.248 | 0.163 | pass |
| sky130_fd_sc_hd__a21oi_1 | B1-Y | rise_transition | 0.1 | 0.004 | 2.358 | 2.189 | 0.110 | pass |
| sky130_fd_sc_hd__a21oi_1 | B1-Y | fall_transition | 0.1 | 0.004 | 0.281 | 0.275 | 0.014 | pass |
| sky130_fd_sc_hd__mux2_1 | A0-X | cell_rise | 0.1 | 0.005 | 7.399 | 7.528 | 0.168 | pass |
| sky130_fd_sc_hd__mux2_1 | A0-X | cell_fall | 0.1 | 0.005 | 9.887 | 9.873 | 0.221 | pass |
| sky130_fd_sc_hd__mux2_1 | A0-X | rise_transition | 0.1 | 0.005 | 1.484 | 1.589 | 0.036 | pass |
| sky130_fd_sc_hd__mux2_1 | A0-X | fall_transition | 0.1 | 0.005 | 1.352 | 1.348 | 0.030 | pass |
| sky130_fd_sc_hd__mux2_1 | A1-X | cell_rise | 0.1 | 0.005 | 7.498 | 7.637 | 0.171 | pass |
| sky130_fd_sc_hd__mux2_1 | A1-X | cell_fall | 0.1 | 0.005 | 10.061 | 9.941 | 0.222 | pass |
| sky130_fd_sc_hd__mux2_1 | A1-X | rise_transition | 0.1 | 0.005 | 1.483 | 1.583 | 0.035 | pass |
| sky130_fd_sc_hd__mux2_1 | A1-X | fall_transition | 0.1 | 0.005 | 1.353 | 1.333 | 0.030 | pass |
| sky130_fd_sc_hd__mux2_1 | S-X[positive_unate] | cell_rise | 0.1 | 0.005 | 7.971 | 7.974 | 0.178 | pass |
| sky130_fd_sc_hd__mux2_1 | S-X[positive_unate] | cell_fall | 0.1 | 0.005 | 10.167 | 10.162 | 0.227 | pass |
| sky130_fd_sc_hd__mux2_1 | S-X[positive_unate] | rise_transition | 0.1 | 0.005 | 1.468 | 1.562 | 0.035 | pass |
| sky130_fd_sc_hd__mux2_1 | S-X[positive_unate] | fall_transition | 0.1 | 0.005 | 1.352 | 1.348 | 0.030 | pass |
| sky130_fd_sc_hd__mux2_1 | S-X[negative_unate] | cell_rise | 0.1 | 0.005 | 7.176 | 7.184 | 0.161 | pass |
| sky130_fd_sc_hd__mux2_1 | S-X[negative_unate] | cell_fall | 0.1 | 0.005 | 11.590 | 11.754 | 0.263 | pass |
| sky130_fd_sc_hd__mux2_1 | S-X[negative_unate] | rise_transition | 0.1 | 0.005 | 1.468 | 1.563 | 0.035 | pass |
| sky130_fd_sc_hd__mux2_1 | S-X[negative_unate] | fall_transition | 0.1 | 0.005 | 1.354 | 1.333 | 0.030 | pass |
| sky130_fd_sc_hd__xor2_1 | A-X[positive_unate] | cell_rise | 0.1 | 0.004 | 3.975 | 3.975 | 0.199 | pass |
| sky130_fd_sc_hd__xor2_1 | A-X[positive_unate] | cell_fall | 0.1 | 0.004 | 3.923 | 3.822 | 0.192 | pass |
| sky130_fd_sc_hd__xor2_1 | A-X[positive_unate] | rise_transition | 0.1 | 0.004 | 2.108 | 2.102 | 0.105 | pass |
| sky130_fd_sc_hd__xor2_1 | A-X[positive_unate] | fall_transition | 0.1 | 0.004 | 1.107 | 1.094 | 0.055 | pass |
| sky130_fd_sc_hd__xor2_1 | A-X[negative_unate] | cell_rise | 0.1 | 0.004 | 2.946 | 2.888 | 0.145 | pass |
| sky130_fd_sc_hd__xor2_1 | A-X[negative_unate] | cell_fall | 0.1 | 0.004 | 3.628 | 4.015 | 0.201 | pass |
| sky130_fd_sc_hd__xor2_1 | A-X[negative_unate] | rise_transition | 0.1 | 0.004 | 2.504 | 2.420 | 0.121 | pass |
| sky130_fd_sc_hd__xor2_1 | A-X[negative_unate] | fall_transition | 0.1 | 0.004 | 1.544 | 1.596 | 0.080 | pass |
| sky130_fd_sc_hd__xor2_1 | B-X[positive_unate] | cell_rise | 0.1 | 0.004 | 4.586 | 4.379 | 0.219 | pass |
| sky130_fd_sc_hd__xor2_1 | B-X[positive_unate] | cell_fall | 0.1 | 0.004 | 3.847 | 3.751 | 0.188 | pass |
| sky130_fd_sc_hd__xor2_1 | B-X[positive_unate] | rise_transition | 0.1 | 0.004 | 2.510 | 2.425 | 0.122 | pass |
| sky130_fd_sc_hd__xor2_1 | B-X[positive_unate] | fall_transition | 0.1 | 0.004 | 1.107 | 1.091 | 0.055 | pass |
| sky130_fd_sc_hd__xor2_1 | B-X[negative_unate] | cell_rise | 0.1 | 0.004 | 2.570 | 2.606 | 0.131 | pass |
| sky130_fd_sc_hd__xor2_1 | B-X[negative_unate] | cell_fall | 0.1 | 0.004 | 3.466 | 3.358 | 0.168 | pass |
| sky130_fd_sc_hd__xor2_1 | B-X[negative_unate] | rise_transition | 0.1 | 0.004 | 2.097 | 2.094 | 0.105 | pass |
| sky130_fd_sc_hd__xor2_1 | B-X[negative_unate] | fall_transition | 0.1 | 0.004 | 1.128 | 1.208 | 0.061 | pass |
| sky130_fd_sc_hd__dfrtp_1 | CLK-Q<rising_edge> | cell_rise | 0.1 | 0.006 | 13.214 | 13.913 | 0.311 | pass |
| sky130_fd_sc_hd__dfrtp_1 | CLK-Q<rising_edge> | cell_fall | 0.1 | 0.006 | 10.525 | 10.638 | 0.238 | pass |
| sky130_fd_sc_hd__dfrtp_1 | CLK-Q<rising_edge> | rise_transition | 0.1 | 0.006 | 1.657 | 1.678 | 0.038 | pass |
| sky130_fd_sc_hd__dfrtp_1 | CLK-Q<rising_edge> | fall_transition | 0.1 | 0.006 | 1.293 | 1.285 | 0.029 | pass |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B-Q<clear> | cell_fall | 0.1 | 0.006 | 7.868 | 7.466 | 0.167 | pass |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B-Q<clear> | fall_transition | 0.1 | 0.006 | 1.828 | 1.691 | 0.038 | pass |
| sky130_fd_sc_hdll__clkinv_4 | A-Y | cell_rise | 0.1 | 0.01 | 0.392 | 0.358 | 0.018 | pass |
| sky130_fd_sc_hdll__clkinv_4 | A-Y | cell_fall | 0.1 | 0.01 | 2.231 | 2.224 | 0.111 | pass |
| sky130_fd_sc_hdll__clkinv_4 | A-Y | rise_transition | 0.1 | 0.01 | 0.180 | 0.166 | 0.008 | pass |
| sky130_fd_sc_hdll__clkinv_4 | A-Y | fall_transition | 0.1 | 0.01 | 0.368 | 0.270 | 0.014 | pass |
| sky130_fd_sc_hdll__nand3_2 | A-Y@(B&C) | cell_rise | 0.1 | 0.006 | 0.996 | 1.038 | 0.052 | pass |
| sky130_fd_sc_hdll__nand3_2 | A-Y@(B&C) | cell_fall | 0.1 | 0.006 | 1.931 | 1.969 | 0.099 | pass |
| sky130_fd_sc_hdll__nand3_2 | A-Y@(B&C) | rise_transition | 0.1 | 0.006 | 1.009 | 1.096 | 0.055 | pass |
| sky130_fd_sc_hdll__nand3_2 | A-Y@(B&C) | fall_transition | 0.1 | 0.006 | 1.096 | 1.189 | 0.060 | pass |
| sky130_fd_sc_hdll__nand3_2 | B-Y@(A&C) | cell_rise | 0.1 | 0.006 | 1.265 | 1.240 | 0.062 | pass |
| sky130_fd_sc_hdll__nand3_2 | B-Y@(A&C) | cell_fall | 0.1 | 0.006 | 2.068 | 2.166 | 0.109 | pass |
| sky130_fd_sc_hdll__nand3_2 | B-Y@(A&C) | rise_transition | 0.1 | 0.006 | 1.392 | 1.426 | 0.071 | pass |
| sky130_fd_sc_hdll__nand3_2 | B-Y@(A&C) | fall_transition | 0.1 | 0.006 | 1.237 | 1.357 | 0.068 | pass |
| sky130_fd_sc_hdll__nand3_2 | C-Y@(A&B) | cell_rise | 0.1 | 0.006 | 1.478 | 1.410 | 0.071 | pass |
| sky130_fd_sc_hdll__nand3_2 | C-Y@(A&B) | cell_fall | 0.1 | 0.006 | 2.155 | 2.300 | 0.115 | pass |
| sky130_fd_sc_hdll__nand3_2 | C-Y@(A&B) | rise_transition | 0.1 | 0.006 | 1.696 | 1.626 | 0.081 | pass |
| sky130_fd_sc_hdll__nand3_2 | C-Y@(A&B) | fall_transition | 0.1 | 0.006 | 1.316 | 1.446 | 0.072 | pass |
| sky130_fd_sc_hdll__a21oi_1 | A1-Y@(A2&!B1) | cell_rise | 0.1 | 0.003 | 2.256 | 2.206 | 0.111 | pass |
| sky130_fd_sc_hdll__a21oi_1 | A1-Y@(A2&!B1) | cell_fall | 0.1 | 0.003 | 2.782 | 2.485 | 0.125 | pass |
| sky130_fd_sc_hdll__a21oi_1 | A1-Y@(A2&!B1) | rise_transition | 0.1 | 0.003 | 2.298 | 2.269 | 0.114 | pass |
| sky130_fd_sc_hdll__a21oi_1 | A1-Y@(A2&!B1) | fall_transition | 0.1 | 0.003 | 1.395 | 1.295 | 0.065 | pass |
| sky130_fd_sc_hdll__a21oi_1 | A2-Y@(A1&!B1) | cell_rise | 0.1 | 0.003 | 2.692 | 2.699 | 0.135 | pass |
| sky130_fd_sc_hdll__a21oi_1 | A2-Y@(A1&!B1) | cell_fall | 0.1 | 0.003 | 2.896 | 2.808 | 0.141 | pass |
| sky130_fd_sc_hdll__a21oi_1 | A2-Y@(A1&!B1) | rise_transition | 0.1 | 0.003 | 2.944 | 2.838 | 0.142 | pass |
| sky130_fd_sc_hdll__a21oi_1 | A2-Y@(A1&!B1) | fall_transition | 0.1 | 0.003 | 1.776 | 1.626 | 0.082 | pass |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(!A1&!A2) | cell_rise | 0.1 | 0.003 | 1.725 | 1.674 | 0.084 | pass |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(!A1&!A2) | cell_fall | 0.1 | 0.003 | 2.437 | 2.353 | 0.118 | pass |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(!A1&!A2) | rise_transition | 0.1 | 0.003 | 1.798 | 1.791 | 0.090 | pass |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(!A1&!A2) | fall_transition | 0.1 | 0.003 | 0.123 | 0.139 | 0.007 | pass |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(!A1&A2) | cell_rise | 0.1 | 0.003 | 2.122 | 2.086 | 0.105 | pass |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(!A1&A2) | cell_fall | 0.1 | 0.003 | 2.435 | 2.352 | 0.118 | pass |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(!A1&A2) | rise_transition | 0.1 | 0.003 | 2.332 | 2.300 | 0.115 | pass |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(!A1&A2) | fall_transition | 0.1 | 0.003 | 0.125 | 0.140 | 0.007 | pass |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(A1&!A2) | cell_rise | 0.1 | 0.003 | 2.638 | 2.558 | 0.128 | pass |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(A1&!A2) | cell_fall | 0.1 | 0.003 | 2.437 | 2.353 | 0.118 | pass |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(A1&!A2) | rise_transition | 0.1 | 0.003 | 2.955 | 2.848 | 0.143 | pass |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(A1&!A2) | fall_transition | 0.1 | 0.003 | 0.458 | 0.352 | 0.018 | pass |
| sky130_fd_sc_hdll__mux2_1 | A0-X@(!A1&!S) | cell_rise | 0.1 | 0.004 | 7.108 | 7.896 | 0.177 | pass |
| sky130_fd_sc_hdll__mux2_1 | A0-X@(!A1&!S) | cell_fall | 0.1 | 0.004 | 10.142 | 10.662 | 0.239 | pass |
| sky130_fd_sc_hdll__mux2_1 | A0-X@(!A1&!S) | rise_transition | 0.1 | 0.004 | 1.789 | 1.815 | 0.041 | pass |
| sky130_fd_sc_hdll__mux2_1 | A0-X@(!A1&!S) | fall_transition | 0.1 | 0.004 | 2.947 | 3.111 | 0.070 | pass |
| sky130_fd_sc_hdll__mux2_1 | A0-X@(A1&!S) | cell_rise | 0.1 | 0.004 | 7.059 | 7.848 | 0.176 | pass |
| sky130_fd_sc_hdll__mux2_1 | A0-X@(A1&!S) | cell_fall | 0.1 | 0.004 | 10.913 | 11.348 | 0.254 | pass |
| sky130_fd_sc_hdll__mux2_1 | A0-X@(A1&!S) | rise_transition | 0.1 | 0.004 | 1.832 | 1.879 | 0.042 | pass |
| sky130_fd_sc_hdll__mux2_1 | A0-X@(A1&!S) | fall_transition | 0.1 | 0.004 | 1.777 | 1.785 | 0.040 | pass |
| sky130_fd_sc_hdll__mux2_1 | A1-X@(!A0&S) | cell_rise | 0.1 | 0.004 | 7.297 | 7.224 | 0.162 | pass |
| sky130_fd_sc_hdll__mux2_1 | A1-X@(!A0&S) | cell_fall | 0.1 | 0.004 | 10.316 | 10.336 | 0.231 | pass |
| sky130_fd_sc_hdll__mux2_1 | A1-X@(!A0&S) | rise_transition | 0.1 | 0.004 | 1.784 | 1.737 | 0.039 | pass |
| sky130_fd_sc_hdll__mux2_1 | A1-X@(!A0&S) | fall_transition | 0.1 | 0.004 | 2.964 | 3.022 | 0.068 | pass |
| sky130_fd_sc_hdll__mux2_1 | A1-X@(A0&S) | cell_rise | 0.1 | 0.004 | 7.357 | 7.282 | 0.163 | pass |
| sky130_fd_sc_hdll__mux2_1 | A1-X@(A0&S) | cell_fall | 0.1 | 0.004 | 11.486 | 11.454 | 0.256 | pass |
| sky130_fd_sc_hdll__mux2_1 | A1-X@(A0&S) | rise_transition | 0.1 | 0.004 | 1.845 | 1.798 | 0.040 | pass |
| sky130_fd_sc_hdll__mux2_1 | A1-X@(A0&S) | fall_transition | 0.1 | 0.004 | 1.850 | 1.909 | 0.043 | pass |
| sky130_fd_sc_hdll__mux2_1 | S-X@(!A0&A1) | cell_rise | 0.1 | 0.004 | 7.504 | 7.497 | 0.168 | pass |
| sky130_fd_sc_hdll__mux2_1 | S-X@(!A0&A1) | cell_fall | 0.1 | 0.004 | 11.241 | 11.636 | 0.260 | pass |
| sky130_fd_sc_hdll__mux2_1 | S-X@(!A0&A1) | rise_transition | 0.1 | 0.004 | 1.784 | 1.737 | 0.039 | pass |
| sky130_fd_sc_hdll__mux2_1 | S-X@(!A0&A1) | fall_transition | 0.1 | 0.004 | 1.776 | 1.785 | 0.040 | pass |
| sky130_fd_sc_hdll__mux2_1 | S-X@(A0&!A1) | cell_rise | 0.1 | 0.004 | 7.688 | 8.175 | 0.183 | pass |
| sky130_fd_sc_hdll__mux2_1 | S-X@(A0&!A1) | cell_fall | 0.1 | 0.004 | 12.118 | 12.344 | 0.276 | pass |
| sky130_fd_sc_hdll__mux2_1 | S-X@(A0&!A1) | rise_transition | 0.1 | 0.004 | 1.778 | 1.802 | 0.040 | pass |
| sky130_fd_sc_hdll__mux2_1 | S-X@(A0&!A1) | fall_transition | 0.1 | 0.004 | 1.850 | 1.909 | 0.043 | pass |
| sky130_fd_sc_hdll__xor2_1 | A-X@(!B) | cell_rise | 0.1 | 0.003 | 3.472 | 3.493 | 0.175 | pass |
| sky130_fd_sc_hdll__xor2_1 | A-X@(!B) | cell_fall | 0.1 | 0.003 | 4.180 | 4.089 | 0.205 | pass |
| sky130_fd_sc_hdll__xor2_1 | A-X@(!B) | rise_transition | 0.1 | 0.003 | 2.636 | 2.865 | 0.144 | pass |
| sky130_fd_sc_hdll__xor2_1 | A-X@(!B) | fall_transition | 0.1 | 0.003 | 1.321 | 1.343 | 0.067 | pass |
| sky130_fd_sc_hdll__xor2_1 | A-X@(B) | cell_rise | 0.1 | 0.003 | 2.921 | 3.050 | 0.153 | pass |
| sky130_fd_sc_hdll__xor2_1 | A-X@(B) | cell_fall | 0.1 | 0.003 | 2.970 | 3.005 | 0.151 | pass |
| sky130_fd_sc_hdll__xor2_1 | A-X@(B) | rise_transition | 0.1 | 0.003 | 3.272 | 3.430 | 0.172 | pass |
| sky130_fd_sc_hdll__xor2_1 | A-X@(B) | fall_transition | 0.1 | 0.003 | 2.024 | 2.118 | 0.106 | pass |
| sky130_fd_sc_hdll__xor2_1 | B-X@(!A) | cell_rise | 0.1 | 0.003 | 4.172 | 4.237 | 0.212 | pass |
| sky130_fd_sc_hdll__xor2_1 | B-X@(!A) | cell_fall | 0.1 | 0.003 | 4.167 | 4.007 | 0.201 | pass |
| sky130_fd_sc_hdll__xor2_1 | B-X@(!A) | rise_transition | 0.1 | 0.003 | 3.276 | 3.433 | 0.172 | pass |
| sky130_fd_sc_hdll__xor2_1 | B-X@(!A) | fall_transition | 0.1 | 0.003 | 1.319 | 1.340 | 0.067 | pass |
| sky130_fd_sc_hdll__xor2_1 | B-X@(A) | cell_rise | 0.1 | 0.003 | 2.465 | 2.661 | 0.133 | pass |
| sky130_fd_sc_hdll__xor2_1 | B-X@(A) | cell_fall | 0.1 | 0.003 | 2.879 | 2.973 | 0.149 | pass |
| sky130_fd_sc_hdll__xor2_1 | B-X@(A) | rise_transition | 0.1 | 0.003 | 2.630 | 2.859 | 0.143 | pass |
| sky130_fd_sc_hdll__xor2_1 | B-X@(A) | fall_transition | 0.1 | 0.003 | 1.660 | 1.733 | 0.087 | pass |

The chance that an exact library misses somewhere on this list, from the chi distribution with 199 degrees of freedom, is 0.0022%. The list holds a point where fall sigma is 5.8 times rise sigma, and one where 6 devices each carry a tenth or more of a delay variance, so a swapped rise and fall and a linear sum each fail on a value. The off-grid check judges two more points of each cell on 1000 samples (reports/first-cells.md).

## Delay and transition sigma

The correlation between an arc's delay sigma and its transition sigma, from the devices' terms, sum d_i t_i / sqrt(sum d_i^2 sum t_i^2), least and greatest over the points where the route ran: the sigma index of a cell whose sigma the run built, the 3 x 3 subgrid of one whose committed sigma it held to the route. A path sum that hands each stage's transition sigma to the next stage with full correlation takes it as one, which holds at some points of each arc and not at others.

| cell | arc | input edge | points | least | greatest |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_4 | A-Y | input rise | sigma index | -1.000 | +1.000 |
| sky130_fd_sc_hd__clkinv_4 | A-Y | input fall | sigma index | -0.856 | +1.000 |
| sky130_fd_sc_hd__nand3_2 | A-Y | input rise | subgrid | +0.330 | +0.998 |
| sky130_fd_sc_hd__nand3_2 | A-Y | input fall | subgrid | -0.423 | +1.000 |
| sky130_fd_sc_hd__nand3_2 | B-Y | input rise | subgrid | +0.226 | +0.999 |
| sky130_fd_sc_hd__nand3_2 | B-Y | input fall | subgrid | -0.221 | +1.000 |
| sky130_fd_sc_hd__nand3_2 | C-Y | input rise | subgrid | -0.050 | +0.999 |
| sky130_fd_sc_hd__nand3_2 | C-Y | input fall | subgrid | -0.090 | +1.000 |
| sky130_fd_sc_hd__a21oi_1 | A1-Y | input rise | subgrid | +0.280 | +0.999 |
| sky130_fd_sc_hd__a21oi_1 | A1-Y | input fall | subgrid | -0.132 | +1.000 |
| sky130_fd_sc_hd__a21oi_1 | A2-Y | input rise | subgrid | +0.432 | +1.000 |
| sky130_fd_sc_hd__a21oi_1 | A2-Y | input fall | subgrid | +0.042 | +1.000 |
| sky130_fd_sc_hd__a21oi_1 | B1-Y | input rise | subgrid | +0.486 | +1.000 |
| sky130_fd_sc_hd__a21oi_1 | B1-Y | input fall | subgrid | -0.526 | +1.000 |
| sky130_fd_sc_hd__mux2_1 | A0-X | input rise | subgrid | +0.296 | +0.987 |
| sky130_fd_sc_hd__mux2_1 | A0-X | input fall | subgrid | -0.137 | +0.983 |
| sky130_fd_sc_hd__mux2_1 | A1-X | input rise | subgrid | +0.270 | +0.986 |
| sky130_fd_sc_hd__mux2_1 | A1-X | input fall | subgrid | -0.130 | +0.985 |
| sky130_fd_sc_hd__mux2_1 | S-X[positive_unate] | input rise | subgrid | +0.240 | +0.985 |
| sky130_fd_sc_hd__mux2_1 | S-X[positive_unate] | input fall | subgrid | +0.006 | +0.963 |
| sky130_fd_sc_hd__mux2_1 | S-X[negative_unate] | input rise | subgrid | +0.062 | +0.958 |
| sky130_fd_sc_hd__mux2_1 | S-X[negative_unate] | input fall | subgrid | +0.116 | +0.975 |
| sky130_fd_sc_hd__xor2_1 | A-X[positive_unate] | input rise | subgrid | +0.105 | +0.998 |
| sky130_fd_sc_hd__xor2_1 | A-X[positive_unate] | input fall | subgrid | -0.050 | +0.993 |
| sky130_fd_sc_hd__xor2_1 | A-X[negative_unate] | input rise | subgrid | +0.431 | +1.000 |
| sky130_fd_sc_hd__xor2_1 | A-X[negative_unate] | input fall | subgrid | +0.073 | +1.000 |
| sky130_fd_sc_hd__xor2_1 | B-X[positive_unate] | input rise | subgrid | +0.152 | +0.998 |
| sky130_fd_sc_hd__xor2_1 | B-X[positive_unate] | input fall | subgrid | -0.342 | +0.988 |
| sky130_fd_sc_hd__xor2_1 | B-X[negative_unate] | input rise | subgrid | +0.315 | +0.999 |
| sky130_fd_sc_hd__xor2_1 | B-X[negative_unate] | input fall | subgrid | -0.082 | +1.000 |
| sky130_fd_sc_hdll__clkinv_4 | A-Y | input rise | sigma index | -0.999 | +1.000 |
| sky130_fd_sc_hdll__clkinv_4 | A-Y | input fall | sigma index | -0.995 | +1.000 |
| sky130_fd_sc_hdll__nand3_2 | A-Y@(B&C) | input rise | subgrid | +0.276 | +0.998 |
| sky130_fd_sc_hdll__nand3_2 | A-Y@(B&C) | input fall | subgrid | -0.209 | +1.000 |
| sky130_fd_sc_hdll__nand3_2 | B-Y@(A&C) | input rise | subgrid | -0.270 | +0.999 |
| sky130_fd_sc_hdll__nand3_2 | B-Y@(A&C) | input fall | subgrid | +0.018 | +1.000 |
| sky130_fd_sc_hdll__nand3_2 | C-Y@(A&B) | input rise | subgrid | +0.100 | +0.999 |
| sky130_fd_sc_hdll__nand3_2 | C-Y@(A&B) | input fall | subgrid | +0.153 | +1.000 |
| sky130_fd_sc_hdll__a21oi_1 | A1-Y@(A2&!B1) | input rise | subgrid | +0.310 | +0.999 |
| sky130_fd_sc_hdll__a21oi_1 | A1-Y@(A2&!B1) | input fall | subgrid | -0.167 | +1.000 |
| sky130_fd_sc_hdll__a21oi_1 | A2-Y@(A1&!B1) | input rise | subgrid | +0.434 | +1.000 |
| sky130_fd_sc_hdll__a21oi_1 | A2-Y@(A1&!B1) | input fall | subgrid | +0.021 | +1.000 |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(!A1&!A2) | input rise | subgrid | +0.933 | +1.000 |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(!A1&!A2) | input fall | subgrid | -0.253 | +1.000 |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(!A1&A2) | input rise | subgrid | +0.935 | +1.000 |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(!A1&A2) | input fall | subgrid | -0.257 | +0.999 |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(A1&!A2) | input rise | subgrid | +0.400 | +1.000 |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(A1&!A2) | input fall | subgrid | -0.027 | +0.999 |
| sky130_fd_sc_hdll__mux2_1 | A0-X@(!A1&!S) | input rise | subgrid | +0.233 | +0.975 |
| sky130_fd_sc_hdll__mux2_1 | A0-X@(!A1&!S) | input fall | subgrid | +0.171 | +0.971 |
| sky130_fd_sc_hdll__mux2_1 | A0-X@(A1&!S) | input rise | subgrid | +0.326 | +0.974 |
| sky130_fd_sc_hdll__mux2_1 | A0-X@(A1&!S) | input fall | subgrid | -0.131 | +0.978 |
| sky130_fd_sc_hdll__mux2_1 | A1-X@(!A0&S) | input rise | subgrid | +0.230 | +0.973 |
| sky130_fd_sc_hdll__mux2_1 | A1-X@(!A0&S) | input fall | subgrid | +0.148 | +0.975 |
| sky130_fd_sc_hdll__mux2_1 | A1-X@(A0&S) | input rise | subgrid | +0.239 | +0.971 |
| sky130_fd_sc_hdll__mux2_1 | A1-X@(A0&S) | input fall | subgrid | -0.131 | +0.974 |
| sky130_fd_sc_hdll__mux2_1 | S-X@(!A0&A1) | input rise | subgrid | +0.213 | +0.972 |
| sky130_fd_sc_hdll__mux2_1 | S-X@(!A0&A1) | input fall | subgrid | +0.097 | +0.980 |
| sky130_fd_sc_hdll__mux2_1 | S-X@(A0&!A1) | input rise | subgrid | +0.131 | +0.957 |
| sky130_fd_sc_hdll__mux2_1 | S-X@(A0&!A1) | input fall | subgrid | +0.184 | +0.954 |
| sky130_fd_sc_hdll__xor2_1 | A-X@(!B) | input rise | subgrid | +0.114 | +0.995 |
| sky130_fd_sc_hdll__xor2_1 | A-X@(!B) | input fall | subgrid | +0.424 | +0.992 |
| sky130_fd_sc_hdll__xor2_1 | A-X@(B) | input rise | subgrid | +0.413 | +1.000 |
| sky130_fd_sc_hdll__xor2_1 | A-X@(B) | input fall | subgrid | +0.038 | +1.000 |
| sky130_fd_sc_hdll__xor2_1 | B-X@(!A) | input rise | subgrid | +0.211 | +0.994 |
| sky130_fd_sc_hdll__xor2_1 | B-X@(!A) | input fall | subgrid | -0.322 | +0.986 |
| sky130_fd_sc_hdll__xor2_1 | B-X@(A) | input rise | subgrid | -0.073 | +0.999 |
| sky130_fd_sc_hdll__xor2_1 | B-X@(A) | input fall | subgrid | -0.179 | +1.000 |
