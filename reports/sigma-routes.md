<!-- Written by python3 -m clover_sigma routes-report from runs main-20261220-0539 and validation-main-20261220-0619; do not edit -->
# Sigma routes

The written sigma tables come from the first-order sensitivity route, after the method of moments of Mismatch Modeling of MOS Transistors for Deep Sub-micron Technologies (Consideration of Correlations Between Parameters) and the propagation of uncorrelated uncertainties of Random Offset in CMOS IC Design (Statistics Math). Every device's delvto is moved by +sigma and -sigma of its own law on top of its nominal delvto, one copy of the cell for each move and one nominal copy, in the tt section. A device's term is half the difference of its two copies, and sigma is the root of the sum of the squared terms, because every device draws its own AGAUSS and the covariance term is zero. The route fills every point of every table, at the side state whose delay is written.

## Against Monte Carlo on the subgrid

Run main-20261220-0539 also ran 200 Monte Carlo samples (section tt_mm) on the 3 x 3 subgrid. A 200-sample sigma carries a sampling error of about 5.0%. Over 288 table entries the median of |sensitivity / Monte Carlo - 1| is 3.5% and the greatest 39.0%.

![sensitivity against Monte Carlo](sigma-routes.png)

The entries below differ by more than 20%, four or more standard errors of the Monte Carlo sigma. The first-order route reads each of them low, which points to an effect beyond first order in the thresholds on these edges. No gate fails on them, because each lies below 6.7 ps where the 1 ps floor governs.

| cell | arc | table | input transition | load | sensitivity (ps) | Monte Carlo (ps) | difference |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_4 | A-Y | fall_transition | 0.122474 | 0.0005 | 0.120 | 0.197 | -39.0% |
| sky130_fd_sc_hd__nand3_2 | C-Y | fall_transition | 1.5 | 0.0114022 | 1.123 | 1.751 | -35.9% |
| sky130_fd_sc_hdll__nand3_2 | B-Y@(A&C) | fall_transition | 1.5 | 0.0098398 | 1.461 | 2.264 | -35.5% |
| sky130_fd_sc_hd__clkinv_4 | A-Y | rise_transition | 0.122474 | 0.0005 | 0.035 | 0.052 | -31.6% |
| sky130_fd_sc_hdll__nand3_2 | B-Y@(A&C) | fall_transition | 1.5 | 0.0005 | 1.733 | 2.470 | -29.8% |
| sky130_fd_sc_hdll__nand3_2 | C-Y@(A&B) | fall_transition | 1.5 | 0.0098398 | 1.072 | 1.526 | -29.7% |
| sky130_fd_sc_hd__nand3_2 | C-Y | fall_transition | 1.5 | 0.0005 | 1.716 | 2.375 | -27.7% |
| sky130_fd_sc_hd__nand3_2 | B-Y | fall_transition | 1.5 | 0.0114022 | 1.727 | 2.248 | -23.2% |
| sky130_fd_sc_hd__nand3_2 | B-Y | fall_transition | 1.5 | 0.0005 | 1.607 | 2.028 | -20.7% |
| sky130_fd_sc_hd__clkinv_4 | A-Y | fall_transition | 1.5 | 0.0005 | 1.968 | 2.470 | -20.3% |

## Validation

Run validation-main-20261220-0619 ran 200 Monte Carlo samples (seed 40961) at the validation points, and the sensitivity route at the four grid points around each, interpolated as OpenSTA reads the table. The written table equals the route there. Each entry must agree with Monte Carlo within 15% of the entry or 1 ps. The standard error is that of the Monte Carlo sigma, sigma / sqrt(2 (n - 1)).

| cell | arc | table | input transition | load | route (ps) | Monte Carlo (ps) | standard error (ps) | verdict |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_4 | A-Y | cell_rise | 0.1 | 0.01 | 0.500 | 0.499 | 0.025 | pass |
| sky130_fd_sc_hd__clkinv_4 | A-Y | cell_fall | 0.1 | 0.01 | 2.882 | 3.055 | 0.153 | pass |
| sky130_fd_sc_hd__clkinv_4 | A-Y | rise_transition | 0.1 | 0.01 | 0.076 | 0.057 | 0.003 | pass |
| sky130_fd_sc_hd__clkinv_4 | A-Y | fall_transition | 0.1 | 0.01 | 0.185 | 0.201 | 0.010 | pass |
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
| sky130_fd_sc_hdll__clkinv_4 | A-Y | cell_rise | 0.1 | 0.01 | 0.392 | 0.358 | 0.018 | pass |
| sky130_fd_sc_hdll__clkinv_4 | A-Y | cell_fall | 0.1 | 0.01 | 2.231 | 2.224 | 0.111 | pass |
| sky130_fd_sc_hdll__clkinv_4 | A-Y | rise_transition | 0.1 | 0.01 | 0.180 | 0.166 | 0.008 | pass |
| sky130_fd_sc_hdll__clkinv_4 | A-Y | fall_transition | 0.1 | 0.01 | 0.368 | 0.270 | 0.014 | pass |
| sky130_fd_sc_hdll__nand3_2 | A-Y@(B&C) | cell_rise | 0.1 | 0.006 | 0.995 | 1.038 | 0.052 | pass |
| sky130_fd_sc_hdll__nand3_2 | A-Y@(B&C) | cell_fall | 0.1 | 0.006 | 1.917 | 1.969 | 0.099 | pass |
| sky130_fd_sc_hdll__nand3_2 | A-Y@(B&C) | rise_transition | 0.1 | 0.006 | 1.060 | 1.096 | 0.055 | pass |
| sky130_fd_sc_hdll__nand3_2 | A-Y@(B&C) | fall_transition | 0.1 | 0.006 | 1.086 | 1.189 | 0.060 | pass |
| sky130_fd_sc_hdll__nand3_2 | B-Y@(A&C) | cell_rise | 0.1 | 0.006 | 1.264 | 1.240 | 0.062 | pass |
| sky130_fd_sc_hdll__nand3_2 | B-Y@(A&C) | cell_fall | 0.1 | 0.006 | 2.037 | 2.166 | 0.109 | pass |
| sky130_fd_sc_hdll__nand3_2 | B-Y@(A&C) | rise_transition | 0.1 | 0.006 | 1.421 | 1.426 | 0.071 | pass |
| sky130_fd_sc_hdll__nand3_2 | B-Y@(A&C) | fall_transition | 0.1 | 0.006 | 1.245 | 1.357 | 0.068 | pass |
| sky130_fd_sc_hdll__nand3_2 | C-Y@(A&B) | cell_rise | 0.1 | 0.006 | 1.478 | 1.410 | 0.071 | pass |
| sky130_fd_sc_hdll__nand3_2 | C-Y@(A&B) | cell_fall | 0.1 | 0.006 | 2.134 | 2.300 | 0.115 | pass |
| sky130_fd_sc_hdll__nand3_2 | C-Y@(A&B) | rise_transition | 0.1 | 0.006 | 1.697 | 1.626 | 0.081 | pass |
| sky130_fd_sc_hdll__nand3_2 | C-Y@(A&B) | fall_transition | 0.1 | 0.006 | 1.332 | 1.446 | 0.072 | pass |

The chance that an exact library misses somewhere on this list, from the chi distribution with 199 degrees of freedom, is 1.7e-09%. The list holds a point where fall sigma is 5.8 times rise sigma, and one where 6 devices each carry a tenth or more of a delay variance, so a swapped rise and fall and a linear sum each fail on a value. The off-grid check judges two more points of each cell on 1000 samples (reports/first-cells.md).

## Delay and transition sigma

The correlation between an arc's delay sigma and its transition sigma, from the devices' terms, sum d_i t_i / sqrt(sum d_i^2 sum t_i^2), least and greatest over the grid. A path sum that hands each stage's transition sigma to the next stage with full correlation takes it as one, which holds at some points of each arc and not at others.

| cell | arc | input edge | least | greatest |
|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_4 | A-Y | input rise | -1.000 | +1.000 |
| sky130_fd_sc_hd__clkinv_4 | A-Y | input fall | -0.856 | +1.000 |
| sky130_fd_sc_hd__nand3_2 | A-Y | input rise | -0.125 | +0.998 |
| sky130_fd_sc_hd__nand3_2 | A-Y | input fall | -0.423 | +1.000 |
| sky130_fd_sc_hd__nand3_2 | B-Y | input rise | -0.276 | +0.999 |
| sky130_fd_sc_hd__nand3_2 | B-Y | input fall | -0.221 | +1.000 |
| sky130_fd_sc_hd__nand3_2 | C-Y | input rise | -0.050 | +1.000 |
| sky130_fd_sc_hd__nand3_2 | C-Y | input fall | -0.092 | +1.000 |
| sky130_fd_sc_hdll__clkinv_4 | A-Y | input rise | -0.999 | +1.000 |
| sky130_fd_sc_hdll__clkinv_4 | A-Y | input fall | -0.767 | +1.000 |
| sky130_fd_sc_hdll__nand3_2 | A-Y@(B&C) | input rise | -0.305 | +0.998 |
| sky130_fd_sc_hdll__nand3_2 | A-Y@(B&C) | input fall | -0.209 | +1.000 |
| sky130_fd_sc_hdll__nand3_2 | B-Y@(A&C) | input rise | -0.270 | +0.999 |
| sky130_fd_sc_hdll__nand3_2 | B-Y@(A&C) | input fall | +0.018 | +1.000 |
| sky130_fd_sc_hdll__nand3_2 | C-Y@(A&B) | input rise | +0.065 | +1.000 |
| sky130_fd_sc_hdll__nand3_2 | C-Y@(A&B) | input fall | +0.153 | +1.000 |
