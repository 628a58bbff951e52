<!-- Written by python3 -m clover_sigma report from runs main-20261220-0539 and offgrid-main-20261220-0616 and signoff's report; do not edit -->
# First cells

We characterised the first cells at tt_025C_1v80 in run main-20261220-0539 (200 Monte Carlo samples, section tt_mm). The nominal tables were then judged by `signoff run` on each library.

## Against the kit and against ngspice

The kit median error is the median of |ours / kit - 1| over every delay and slew entry of the cell, from signoff's reference table. The worst arc error is the largest |table / ngspice - 1| among the points that signoff's arcs check simulated again, taken to the nearer end of the range that signoff found over side states and input histories. signoff allows 5% or 2 ps, whichever is larger, so a short delay can pass above 5%.

| cell | kit median error | worst arc error | at | index points (slew x load) |
|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_4 | 4.05% | 1.13% (0.40 ps) | tt_025C_1v80/slew/A-Y/rise/between | 11 x 13 |
| sky130_fd_sc_hd__nand3_2 | 5.23% | 1.54% (2.82 ps) | tt_025C_1v80/slew/A-Y/rise/between | 12 x 13 |
| sky130_fd_sc_hd (signoff's figure) | 4.98% | | | |
| sky130_fd_sc_hdll__clkinv_4 | 4.14% | 0.92% (1.21 ps) | tt_025C_1v80/slew/A-Y/rise/between | 11 x 13 |
| sky130_fd_sc_hdll__nand3_2 | 5.01% | 1.01% (1.34 ps) | tt_025C_1v80/slew/A-Y@(B&C)/fall/between | 11 x 13 |
| sky130_fd_sc_hdll (signoff's figure) | 4.82% | | | |

## Sigma

The written sigma tables come from the sensitivity route on every grid point. Each entry is the root of the sum of the devices' squared terms, each device moved by its own threshold sigma. The Monte Carlo route (200 samples, section tt_mm, the sample standard deviation with n - 1) runs beside it on the 3 x 3 subgrid as a cross-check. The table gives both at the centre (index 4, 4) and the far corner (index 7, 7) of the kit's grid, in ps, with the nominal value there, for the side state whose delay is written.

| cell | arc | table | centre: nominal | centre: sensitivity | centre: Monte Carlo | far: nominal | far: sensitivity | far: Monte Carlo |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_4 | A to Y | cell_rise | 91.59 | 0.622 | 0.592 | 1675.5 | 11.80 | 11.12 |
| sky130_fd_sc_hd__clkinv_4 | A to Y | cell_fall | 82.39 | 3.593 | 3.749 | 1591.2 | 58.21 | 60.16 |
| sky130_fd_sc_hd__clkinv_4 | A to Y | rise_transition | 54.53 | 0.154 | 0.134 | 1396.9 | 11.13 | 10.58 |
| sky130_fd_sc_hd__clkinv_4 | A to Y | fall_transition | 54.87 | 0.267 | 0.318 | 1372.1 | 42.55 | 43.44 |
| sky130_fd_sc_hd__nand3_2 | A to Y | cell_rise | 120.33 | 1.360 | 1.366 | 1681.1 | 20.50 | 20.50 |
| sky130_fd_sc_hd__nand3_2 | A to Y | cell_fall | 105.72 | 2.844 | 2.851 | 1514.2 | 40.21 | 40.42 |
| sky130_fd_sc_hd__nand3_2 | A to Y | rise_transition | 84.21 | 0.988 | 0.996 | 1403.6 | 19.57 | 19.73 |
| sky130_fd_sc_hd__nand3_2 | A to Y | fall_transition | 87.70 | 1.109 | 1.176 | 1399.7 | 23.39 | 24.65 |
| sky130_fd_sc_hd__nand3_2 | B to Y | cell_rise | 132.37 | 1.585 | 1.579 | 1693.7 | 20.72 | 20.55 |
| sky130_fd_sc_hd__nand3_2 | B to Y | cell_fall | 114.06 | 3.036 | 3.311 | 1472.8 | 39.73 | 43.29 |
| sky130_fd_sc_hd__nand3_2 | B to Y | rise_transition | 91.98 | 1.246 | 1.250 | 1412.9 | 19.83 | 19.66 |
| sky130_fd_sc_hd__nand3_2 | B to Y | fall_transition | 85.52 | 1.386 | 1.422 | 1382.0 | 26.57 | 27.42 |
| sky130_fd_sc_hd__nand3_2 | C to Y | cell_rise | 140.47 | 1.770 | 1.664 | 1703.9 | 20.90 | 19.60 |
| sky130_fd_sc_hd__nand3_2 | C to Y | cell_fall | 113.21 | 3.194 | 3.184 | 1372.0 | 40.28 | 40.19 |
| sky130_fd_sc_hd__nand3_2 | C to Y | rise_transition | 99.19 | 1.454 | 1.374 | 1420.4 | 20.01 | 18.79 |
| sky130_fd_sc_hd__nand3_2 | C to Y | fall_transition | 84.25 | 1.503 | 1.590 | 1379.2 | 27.76 | 29.06 |
| sky130_fd_sc_hdll__clkinv_4 | A to Y | cell_rise | 80.96 | 0.473 | 0.496 | 1308.2 | 9.10 | 9.31 |
| sky130_fd_sc_hdll__clkinv_4 | A to Y | cell_fall | 69.13 | 2.747 | 2.724 | 1144.2 | 41.74 | 41.40 |
| sky130_fd_sc_hdll__clkinv_4 | A to Y | rise_transition | 59.89 | 0.277 | 0.280 | 1377.6 | 11.46 | 11.75 |
| sky130_fd_sc_hdll__clkinv_4 | A to Y | fall_transition | 58.07 | 0.647 | 0.644 | 1289.2 | 38.12 | 37.75 |
| sky130_fd_sc_hdll__nand3_2 | A to Y when (B&C) | cell_rise | 109.78 | 1.311 | 1.392 | 1366.3 | 16.76 | 17.89 |
| sky130_fd_sc_hdll__nand3_2 | A to Y when (B&C) | cell_fall | 90.74 | 2.454 | 2.527 | 1136.9 | 30.24 | 31.15 |
| sky130_fd_sc_hdll__nand3_2 | A to Y when (B&C) | rise_transition | 104.84 | 1.518 | 1.617 | 1479.9 | 21.99 | 23.38 |
| sky130_fd_sc_hdll__nand3_2 | A to Y when (B&C) | fall_transition | 102.39 | 1.565 | 1.668 | 1398.6 | 23.38 | 24.70 |
| sky130_fd_sc_hdll__nand3_2 | B to Y when (A&C) | cell_rise | 123.48 | 1.574 | 1.555 | 1380.5 | 17.01 | 16.96 |
| sky130_fd_sc_hdll__nand3_2 | B to Y when (A&C) | cell_fall | 100.97 | 2.528 | 2.581 | 1109.8 | 29.89 | 30.40 |
| sky130_fd_sc_hdll__nand3_2 | B to Y when (A&C) | rise_transition | 118.55 | 1.888 | 1.855 | 1494.2 | 22.34 | 22.27 |
| sky130_fd_sc_hdll__nand3_2 | B to Y when (A&C) | fall_transition | 101.58 | 1.783 | 1.875 | 1381.1 | 26.57 | 27.81 |
| sky130_fd_sc_hdll__nand3_2 | C to Y when (A&B) | cell_rise | 132.29 | 1.782 | 1.778 | 1391.6 | 17.21 | 16.84 |
| sky130_fd_sc_hdll__nand3_2 | C to Y when (A&B) | cell_fall | 102.01 | 2.647 | 2.726 | 1036.5 | 30.34 | 31.28 |
| sky130_fd_sc_hdll__nand3_2 | C to Y when (A&B) | rise_transition | 130.40 | 2.132 | 2.183 | 1506.0 | 22.68 | 22.21 |
| sky130_fd_sc_hdll__nand3_2 | C to Y when (A&B) | fall_transition | 100.82 | 1.875 | 1.969 | 1378.0 | 27.71 | 28.94 |

## Off the sigma grid

Run offgrid-main-20261220-0616 ran 1000 Monte Carlo samples (seed 90059) at two points of each cell that lie off the 3 x 3 sigma grid, one inside its first interval and one inside its last on both axes, and compared the sigma with the bilinear interpolation of the unfiltered tables. A table misses where the two differ by more than 15% of the entry or 1 ps, whichever is larger. Percentages are of the entry, and positive where the table is high.

| cell | arc | table | input transition | load | table (ps) | Monte Carlo (ps) | off by | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_4 | A-Y | cell_fall | 0.05 | 0.005 | 1.526 | 1.551 | -1.6% | 1.000 | pass |
| sky130_fd_sc_hd__clkinv_4 | A-Y | cell_rise | 0.05 | 0.005 | 0.279 | 0.275 | +1.5% | 1.000 | pass |
| sky130_fd_sc_hd__clkinv_4 | A-Y | fall_transition | 0.05 | 0.005 | 0.147 | 0.137 | +6.7% | 1.000 | pass |
| sky130_fd_sc_hd__clkinv_4 | A-Y | rise_transition | 0.05 | 0.005 | 0.080 | 0.072 | +9.1% | 1.000 | pass |
| sky130_fd_sc_hd__clkinv_4 | A-Y | cell_fall | 0.6 | 0.3 | 22.897 | 23.675 | -3.4% | 3.435 | pass |
| sky130_fd_sc_hd__clkinv_4 | A-Y | cell_rise | 0.6 | 0.3 | 4.623 | 4.728 | -2.3% | 1.000 | pass |
| sky130_fd_sc_hd__clkinv_4 | A-Y | fall_transition | 0.6 | 0.3 | 16.170 | 16.898 | -4.5% | 2.426 | pass |
| sky130_fd_sc_hd__clkinv_4 | A-Y | rise_transition | 0.6 | 0.3 | 4.255 | 4.385 | -3.1% | 1.000 | pass |
| sky130_fd_sc_hd__nand3_2 | A-Y | cell_fall | 0.05 | 0.005 | 1.540 | 1.516 | +1.5% | 1.000 | pass |
| sky130_fd_sc_hd__nand3_2 | A-Y | cell_rise | 0.05 | 0.005 | 0.773 | 0.771 | +0.2% | 1.000 | pass |
| sky130_fd_sc_hd__nand3_2 | A-Y | fall_transition | 0.05 | 0.005 | 0.835 | 0.855 | -2.4% | 1.000 | pass |
| sky130_fd_sc_hd__nand3_2 | A-Y | rise_transition | 0.05 | 0.005 | 0.678 | 0.722 | -6.6% | 1.000 | pass |
| sky130_fd_sc_hd__nand3_2 | A-Y | cell_fall | 0.6 | 0.1 | 16.062 | 15.780 | +1.8% | 2.409 | pass |
| sky130_fd_sc_hd__nand3_2 | A-Y | cell_rise | 0.6 | 0.1 | 8.154 | 8.156 | -0.0% | 1.223 | pass |
| sky130_fd_sc_hd__nand3_2 | A-Y | fall_transition | 0.6 | 0.1 | 9.168 | 9.208 | -0.4% | 1.375 | pass |
| sky130_fd_sc_hd__nand3_2 | A-Y | rise_transition | 0.6 | 0.1 | 7.644 | 7.683 | -0.5% | 1.147 | pass |
| sky130_fd_sc_hd__nand3_2 | B-Y | cell_fall | 0.05 | 0.005 | 1.596 | 1.602 | -0.3% | 1.000 | pass |
| sky130_fd_sc_hd__nand3_2 | B-Y | cell_rise | 0.05 | 0.005 | 1.005 | 1.020 | -1.5% | 1.000 | pass |
| sky130_fd_sc_hd__nand3_2 | B-Y | fall_transition | 0.05 | 0.005 | 0.900 | 0.922 | -2.5% | 1.000 | pass |
| sky130_fd_sc_hd__nand3_2 | B-Y | rise_transition | 0.05 | 0.005 | 0.921 | 0.927 | -0.7% | 1.000 | pass |
| sky130_fd_sc_hd__nand3_2 | B-Y | cell_fall | 0.6 | 0.1 | 16.023 | 16.100 | -0.5% | 2.404 | pass |
| sky130_fd_sc_hd__nand3_2 | B-Y | cell_rise | 0.6 | 0.1 | 8.368 | 8.535 | -2.0% | 1.255 | pass |
| sky130_fd_sc_hd__nand3_2 | B-Y | fall_transition | 0.6 | 0.1 | 10.374 | 10.411 | -0.4% | 1.556 | pass |
| sky130_fd_sc_hd__nand3_2 | B-Y | rise_transition | 0.6 | 0.1 | 7.871 | 8.080 | -2.7% | 1.181 | pass |
| sky130_fd_sc_hd__nand3_2 | C-Y | cell_fall | 0.05 | 0.005 | 1.663 | 1.683 | -1.2% | 1.000 | pass |
| sky130_fd_sc_hd__nand3_2 | C-Y | cell_rise | 0.05 | 0.005 | 1.194 | 1.256 | -5.2% | 1.000 | pass |
| sky130_fd_sc_hd__nand3_2 | C-Y | fall_transition | 0.05 | 0.005 | 0.927 | 0.939 | -1.3% | 1.000 | pass |
| sky130_fd_sc_hd__nand3_2 | C-Y | rise_transition | 0.05 | 0.005 | 1.092 | 1.145 | -4.8% | 1.000 | pass |
| sky130_fd_sc_hd__nand3_2 | C-Y | cell_fall | 0.6 | 0.1 | 16.405 | 16.570 | -1.0% | 2.461 | pass |
| sky130_fd_sc_hd__nand3_2 | C-Y | cell_rise | 0.6 | 0.1 | 8.544 | 8.939 | -4.6% | 1.282 | pass |
| sky130_fd_sc_hd__nand3_2 | C-Y | fall_transition | 0.6 | 0.1 | 10.883 | 10.849 | +0.3% | 1.632 | pass |
| sky130_fd_sc_hd__nand3_2 | C-Y | rise_transition | 0.6 | 0.1 | 8.059 | 8.521 | -5.7% | 1.209 | pass |
| sky130_fd_sc_hdll__clkinv_4 | A-Y | cell_fall | 0.05 | 0.005 | 1.177 | 1.189 | -1.0% | 1.000 | pass |
| sky130_fd_sc_hdll__clkinv_4 | A-Y | cell_rise | 0.05 | 0.005 | 0.246 | 0.238 | +3.0% | 1.000 | pass |
| sky130_fd_sc_hdll__clkinv_4 | A-Y | fall_transition | 0.05 | 0.005 | 0.465 | 0.501 | -7.7% | 1.000 | pass |
| sky130_fd_sc_hdll__clkinv_4 | A-Y | rise_transition | 0.05 | 0.005 | 0.156 | 0.152 | +2.7% | 1.000 | pass |
| sky130_fd_sc_hdll__clkinv_4 | A-Y | cell_fall | 0.6 | 0.3 | 21.151 | 21.565 | -2.0% | 3.173 | pass |
| sky130_fd_sc_hdll__clkinv_4 | A-Y | cell_rise | 0.6 | 0.3 | 4.811 | 4.659 | +3.2% | 1.000 | pass |
| sky130_fd_sc_hdll__clkinv_4 | A-Y | fall_transition | 0.6 | 0.3 | 24.546 | 25.322 | -3.2% | 3.682 | pass |
| sky130_fd_sc_hdll__clkinv_4 | A-Y | rise_transition | 0.6 | 0.3 | 6.714 | 6.668 | +0.7% | 1.007 | pass |
| sky130_fd_sc_hdll__nand3_2 | A-Y@(B&C) | cell_fall | 0.05 | 0.005 | 1.458 | 1.474 | -1.1% | 1.000 | pass |
| sky130_fd_sc_hdll__nand3_2 | A-Y@(B&C) | cell_rise | 0.05 | 0.005 | 0.848 | 0.848 | +0.0% | 1.000 | pass |
| sky130_fd_sc_hdll__nand3_2 | A-Y@(B&C) | fall_transition | 0.05 | 0.005 | 1.277 | 1.349 | -5.7% | 1.000 | pass |
| sky130_fd_sc_hdll__nand3_2 | A-Y@(B&C) | rise_transition | 0.05 | 0.005 | 1.039 | 1.040 | -0.1% | 1.000 | pass |
| sky130_fd_sc_hdll__nand3_2 | A-Y@(B&C) | cell_fall | 0.6 | 0.1 | 14.543 | 14.691 | -1.0% | 2.181 | pass |
| sky130_fd_sc_hdll__nand3_2 | A-Y@(B&C) | cell_rise | 0.6 | 0.1 | 8.514 | 8.529 | -0.2% | 1.277 | pass |
| sky130_fd_sc_hdll__nand3_2 | A-Y@(B&C) | fall_transition | 0.6 | 0.1 | 13.970 | 14.268 | -2.1% | 2.096 | pass |
| sky130_fd_sc_hdll__nand3_2 | A-Y@(B&C) | rise_transition | 0.6 | 0.1 | 11.913 | 12.218 | -2.6% | 1.787 | pass |
| sky130_fd_sc_hdll__nand3_2 | B-Y@(A&C) | cell_fall | 0.05 | 0.005 | 1.495 | 1.510 | -1.0% | 1.000 | pass |
| sky130_fd_sc_hdll__nand3_2 | B-Y@(A&C) | cell_rise | 0.05 | 0.005 | 1.117 | 1.158 | -3.7% | 1.000 | pass |
| sky130_fd_sc_hdll__nand3_2 | B-Y@(A&C) | fall_transition | 0.05 | 0.005 | 1.268 | 1.290 | -1.7% | 1.000 | pass |
| sky130_fd_sc_hdll__nand3_2 | B-Y@(A&C) | rise_transition | 0.05 | 0.005 | 1.332 | 1.396 | -4.8% | 1.000 | pass |
| sky130_fd_sc_hdll__nand3_2 | B-Y@(A&C) | cell_fall | 0.6 | 0.1 | 14.122 | 14.207 | -0.6% | 2.118 | pass |
| sky130_fd_sc_hdll__nand3_2 | B-Y@(A&C) | cell_rise | 0.6 | 0.1 | 8.763 | 9.029 | -3.0% | 1.314 | pass |
| sky130_fd_sc_hdll__nand3_2 | B-Y@(A&C) | fall_transition | 0.6 | 0.1 | 14.762 | 15.081 | -2.2% | 2.214 | pass |
| sky130_fd_sc_hdll__nand3_2 | B-Y@(A&C) | rise_transition | 0.6 | 0.1 | 12.217 | 12.865 | -5.3% | 1.833 | pass |
| sky130_fd_sc_hdll__nand3_2 | C-Y@(A&B) | cell_fall | 0.05 | 0.005 | 1.530 | 1.553 | -1.5% | 1.000 | pass |
| sky130_fd_sc_hdll__nand3_2 | C-Y@(A&B) | cell_rise | 0.05 | 0.005 | 1.326 | 1.335 | -0.6% | 1.000 | pass |
| sky130_fd_sc_hdll__nand3_2 | C-Y@(A&B) | fall_transition | 0.05 | 0.005 | 1.270 | 1.293 | -1.7% | 1.000 | pass |
| sky130_fd_sc_hdll__nand3_2 | C-Y@(A&B) | rise_transition | 0.05 | 0.005 | 1.579 | 1.596 | -1.1% | 1.000 | pass |
| sky130_fd_sc_hdll__nand3_2 | C-Y@(A&B) | cell_fall | 0.6 | 0.1 | 14.311 | 14.483 | -1.2% | 2.147 | pass |
| sky130_fd_sc_hdll__nand3_2 | C-Y@(A&B) | cell_rise | 0.6 | 0.1 | 8.961 | 9.005 | -0.5% | 1.344 | pass |
| sky130_fd_sc_hdll__nand3_2 | C-Y@(A&B) | fall_transition | 0.6 | 0.1 | 15.037 | 15.243 | -1.4% | 2.255 | pass |
| sky130_fd_sc_hdll__nand3_2 | C-Y@(A&B) | rise_transition | 0.6 | 0.1 | 12.468 | 12.757 | -2.3% | 1.870 | pass |

### Left out of the written library

No sigma table is left out.
