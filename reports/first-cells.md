<!-- Written by python3 -m clover_sigma report from runs main-20261220-0409 and offgrid-main-20261220-0430 and signoff's report; do not edit -->
# First cells

We characterised the first cells at tt_025C_1v80 in run main-20261220-0409 (200 Monte Carlo samples, section tt_mm). The nominal tables were then judged by `signoff run` on each library.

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

## Monte Carlo sigma

Sigma of each table at the centre (index 4, 4) and the far corner (index 7, 7) of the kit's grid, in ps, with the nominal value there. Each is the sample standard deviation (n - 1) of the side state whose delay is written.

| cell | arc | table | centre: nominal | centre: sigma | far: nominal | far: sigma |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_4 | A to Y | cell_rise | 91.59 | 0.592 | 1675.5 | 11.12 |
| sky130_fd_sc_hd__clkinv_4 | A to Y | cell_fall | 82.39 | 3.749 | 1591.2 | 60.16 |
| sky130_fd_sc_hd__clkinv_4 | A to Y | rise_transition | 54.53 | 0.134 | 1396.9 | 10.58 |
| sky130_fd_sc_hd__clkinv_4 | A to Y | fall_transition | 54.87 | 0.318 | 1372.1 | 43.44 |
| sky130_fd_sc_hd__nand3_2 | A to Y | cell_rise | 120.33 | 1.366 | 1681.1 | 20.50 |
| sky130_fd_sc_hd__nand3_2 | A to Y | cell_fall | 105.72 | 2.851 | 1514.2 | 40.42 |
| sky130_fd_sc_hd__nand3_2 | A to Y | rise_transition | 84.21 | 0.996 | 1403.6 | 19.73 |
| sky130_fd_sc_hd__nand3_2 | A to Y | fall_transition | 87.70 | 1.176 | 1399.7 | 24.65 |
| sky130_fd_sc_hd__nand3_2 | B to Y | cell_rise | 132.37 | 1.579 | 1693.7 | 20.55 |
| sky130_fd_sc_hd__nand3_2 | B to Y | cell_fall | 114.06 | 3.311 | 1472.8 | 43.29 |
| sky130_fd_sc_hd__nand3_2 | B to Y | rise_transition | 91.98 | 1.250 | 1412.9 | 19.66 |
| sky130_fd_sc_hd__nand3_2 | B to Y | fall_transition | 85.52 | 1.422 | 1382.0 | 27.42 |
| sky130_fd_sc_hd__nand3_2 | C to Y | cell_rise | 140.47 | 1.664 | 1703.9 | 19.60 |
| sky130_fd_sc_hd__nand3_2 | C to Y | cell_fall | 113.21 | 3.184 | 1372.0 | 40.19 |
| sky130_fd_sc_hd__nand3_2 | C to Y | rise_transition | 99.19 | 1.374 | 1420.4 | 18.79 |
| sky130_fd_sc_hd__nand3_2 | C to Y | fall_transition | 84.25 | 1.590 | 1379.2 | 29.06 |
| sky130_fd_sc_hdll__clkinv_4 | A to Y | cell_rise | 80.96 | 0.496 | 1308.2 | 9.31 |
| sky130_fd_sc_hdll__clkinv_4 | A to Y | cell_fall | 69.13 | 2.724 | 1144.2 | 41.40 |
| sky130_fd_sc_hdll__clkinv_4 | A to Y | rise_transition | 59.89 | 0.280 | 1377.6 | 11.75 |
| sky130_fd_sc_hdll__clkinv_4 | A to Y | fall_transition | 58.07 | 0.644 | 1289.2 | 37.75 |
| sky130_fd_sc_hdll__nand3_2 | A to Y when (B&C) | cell_rise | 109.78 | 1.392 | 1366.3 | 17.89 |
| sky130_fd_sc_hdll__nand3_2 | A to Y when (B&C) | cell_fall | 90.74 | 2.527 | 1136.9 | 31.15 |
| sky130_fd_sc_hdll__nand3_2 | A to Y when (B&C) | rise_transition | 104.84 | 1.617 | 1479.9 | 23.38 |
| sky130_fd_sc_hdll__nand3_2 | A to Y when (B&C) | fall_transition | 102.39 | 1.668 | 1398.6 | 24.70 |
| sky130_fd_sc_hdll__nand3_2 | B to Y when (A&C) | cell_rise | 123.48 | 1.555 | 1380.5 | 16.96 |
| sky130_fd_sc_hdll__nand3_2 | B to Y when (A&C) | cell_fall | 100.97 | 2.581 | 1109.8 | 30.40 |
| sky130_fd_sc_hdll__nand3_2 | B to Y when (A&C) | rise_transition | 118.55 | 1.855 | 1494.2 | 22.27 |
| sky130_fd_sc_hdll__nand3_2 | B to Y when (A&C) | fall_transition | 101.58 | 1.875 | 1381.1 | 27.81 |
| sky130_fd_sc_hdll__nand3_2 | C to Y when (A&B) | cell_rise | 132.29 | 1.778 | 1391.6 | 16.84 |
| sky130_fd_sc_hdll__nand3_2 | C to Y when (A&B) | cell_fall | 102.01 | 2.726 | 1036.5 | 31.28 |
| sky130_fd_sc_hdll__nand3_2 | C to Y when (A&B) | rise_transition | 130.40 | 2.183 | 1506.0 | 22.21 |
| sky130_fd_sc_hdll__nand3_2 | C to Y when (A&B) | fall_transition | 100.82 | 1.969 | 1378.0 | 28.94 |

## Off the sigma grid

Run offgrid-main-20261220-0430 ran 1000 Monte Carlo samples (seed 90059) at two points of each cell that lie off the 3 x 3 sigma grid, one inside its first interval and one inside its last on both axes, and compared the sigma with the bilinear interpolation of the unfiltered tables. A table misses where the two differ by more than 15% of the entry or 1 ps, whichever is larger. Percentages are of the entry, and positive where the table is high.

| cell | arc | table | input transition | load | table (ps) | Monte Carlo (ps) | off by | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_4 | A-Y | cell_fall | 0.05 | 0.005 | 1.805 | 1.551 | +14.1% | 1.000 | pass |
| sky130_fd_sc_hd__clkinv_4 | A-Y | cell_rise | 0.05 | 0.005 | 0.305 | 0.275 | +9.7% | 1.000 | pass |
| sky130_fd_sc_hd__clkinv_4 | A-Y | fall_transition | 0.05 | 0.005 | 0.500 | 0.137 | +72.7% | 1.000 | pass |
| sky130_fd_sc_hd__clkinv_4 | A-Y | rise_transition | 0.05 | 0.005 | 0.115 | 0.072 | +37.0% | 1.000 | pass |
| sky130_fd_sc_hd__clkinv_4 | A-Y | cell_fall | 0.6 | 0.3 | 27.335 | 23.675 | +13.4% | 4.100 | pass |
| sky130_fd_sc_hd__clkinv_4 | A-Y | cell_rise | 0.6 | 0.3 | 5.682 | 4.728 | +16.8% | 1.000 | pass |
| sky130_fd_sc_hd__clkinv_4 | A-Y | fall_transition | 0.6 | 0.3 | 19.576 | 16.898 | +13.7% | 2.936 | pass |
| sky130_fd_sc_hd__clkinv_4 | A-Y | rise_transition | 0.6 | 0.3 | 5.224 | 4.385 | +16.0% | 1.000 | pass |
| sky130_fd_sc_hd__nand3_2 | A-Y | cell_fall | 0.05 | 0.005 | 1.737 | 1.516 | +12.7% | 1.000 | pass |
| sky130_fd_sc_hd__nand3_2 | A-Y | cell_rise | 0.05 | 0.005 | 0.850 | 0.771 | +9.2% | 1.000 | pass |
| sky130_fd_sc_hd__nand3_2 | A-Y | fall_transition | 0.05 | 0.005 | 0.879 | 0.855 | +2.7% | 1.000 | pass |
| sky130_fd_sc_hd__nand3_2 | A-Y | rise_transition | 0.05 | 0.005 | 0.636 | 0.722 | -13.6% | 1.000 | pass |
| sky130_fd_sc_hd__nand3_2 | A-Y | cell_fall | 0.6 | 0.1 | 18.659 | 15.780 | +15.4% | 2.799 | miss |
| sky130_fd_sc_hd__nand3_2 | A-Y | cell_rise | 0.6 | 0.1 | 9.415 | 8.156 | +13.4% | 1.412 | pass |
| sky130_fd_sc_hd__nand3_2 | A-Y | fall_transition | 0.6 | 0.1 | 11.494 | 9.208 | +19.9% | 1.724 | miss |
| sky130_fd_sc_hd__nand3_2 | A-Y | rise_transition | 0.6 | 0.1 | 8.812 | 7.683 | +12.8% | 1.322 | pass |
| sky130_fd_sc_hd__nand3_2 | B-Y | cell_fall | 0.05 | 0.005 | 1.955 | 1.602 | +18.1% | 1.000 | pass |
| sky130_fd_sc_hd__nand3_2 | B-Y | cell_rise | 0.05 | 0.005 | 1.054 | 1.020 | +3.2% | 1.000 | pass |
| sky130_fd_sc_hd__nand3_2 | B-Y | fall_transition | 0.05 | 0.005 | 0.906 | 0.922 | -1.8% | 1.000 | pass |
| sky130_fd_sc_hd__nand3_2 | B-Y | rise_transition | 0.05 | 0.005 | 0.842 | 0.927 | -10.2% | 1.000 | pass |
| sky130_fd_sc_hd__nand3_2 | B-Y | cell_fall | 0.6 | 0.1 | 20.200 | 16.100 | +20.3% | 3.030 | miss |
| sky130_fd_sc_hd__nand3_2 | B-Y | cell_rise | 0.6 | 0.1 | 9.640 | 8.535 | +11.5% | 1.446 | pass |
| sky130_fd_sc_hd__nand3_2 | B-Y | fall_transition | 0.6 | 0.1 | 11.725 | 10.411 | +11.2% | 1.759 | pass |
| sky130_fd_sc_hd__nand3_2 | B-Y | rise_transition | 0.6 | 0.1 | 8.844 | 8.080 | +8.6% | 1.327 | pass |
| sky130_fd_sc_hd__nand3_2 | C-Y | cell_fall | 0.05 | 0.005 | 1.878 | 1.683 | +10.4% | 1.000 | pass |
| sky130_fd_sc_hd__nand3_2 | C-Y | cell_rise | 0.05 | 0.005 | 1.148 | 1.256 | -9.4% | 1.000 | pass |
| sky130_fd_sc_hd__nand3_2 | C-Y | fall_transition | 0.05 | 0.005 | 0.937 | 0.939 | -0.2% | 1.000 | pass |
| sky130_fd_sc_hd__nand3_2 | C-Y | rise_transition | 0.05 | 0.005 | 0.966 | 1.145 | -18.5% | 1.000 | pass |
| sky130_fd_sc_hd__nand3_2 | C-Y | cell_fall | 0.6 | 0.1 | 19.414 | 16.570 | +14.6% | 2.912 | pass |
| sky130_fd_sc_hd__nand3_2 | C-Y | cell_rise | 0.6 | 0.1 | 9.237 | 8.939 | +3.2% | 1.386 | pass |
| sky130_fd_sc_hd__nand3_2 | C-Y | fall_transition | 0.6 | 0.1 | 11.888 | 10.849 | +8.7% | 1.783 | pass |
| sky130_fd_sc_hd__nand3_2 | C-Y | rise_transition | 0.6 | 0.1 | 8.480 | 8.521 | -0.5% | 1.272 | pass |
| sky130_fd_sc_hdll__clkinv_4 | A-Y | cell_fall | 0.05 | 0.005 | 1.473 | 1.189 | +19.3% | 1.000 | pass |
| sky130_fd_sc_hdll__clkinv_4 | A-Y | cell_rise | 0.05 | 0.005 | 0.308 | 0.238 | +22.8% | 1.000 | pass |
| sky130_fd_sc_hdll__clkinv_4 | A-Y | fall_transition | 0.05 | 0.005 | 0.647 | 0.501 | +22.5% | 1.000 | pass |
| sky130_fd_sc_hdll__clkinv_4 | A-Y | rise_transition | 0.05 | 0.005 | 0.200 | 0.152 | +24.2% | 1.000 | pass |
| sky130_fd_sc_hdll__clkinv_4 | A-Y | cell_fall | 0.6 | 0.3 | 23.034 | 21.565 | +6.4% | 3.455 | pass |
| sky130_fd_sc_hdll__clkinv_4 | A-Y | cell_rise | 0.6 | 0.3 | 5.424 | 4.659 | +14.1% | 1.000 | pass |
| sky130_fd_sc_hdll__clkinv_4 | A-Y | fall_transition | 0.6 | 0.3 | 24.645 | 25.322 | -2.7% | 3.697 | pass |
| sky130_fd_sc_hdll__clkinv_4 | A-Y | rise_transition | 0.6 | 0.3 | 7.279 | 6.668 | +8.4% | 1.092 | pass |
| sky130_fd_sc_hdll__nand3_2 | A-Y@(B&C) | cell_fall | 0.05 | 0.005 | 1.616 | 1.474 | +8.8% | 1.000 | pass |
| sky130_fd_sc_hdll__nand3_2 | A-Y@(B&C) | cell_rise | 0.05 | 0.005 | 0.936 | 0.848 | +9.5% | 1.000 | pass |
| sky130_fd_sc_hdll__nand3_2 | A-Y@(B&C) | fall_transition | 0.05 | 0.005 | 1.241 | 1.349 | -8.7% | 1.000 | pass |
| sky130_fd_sc_hdll__nand3_2 | A-Y@(B&C) | rise_transition | 0.05 | 0.005 | 1.012 | 1.040 | -2.7% | 1.000 | pass |
| sky130_fd_sc_hdll__nand3_2 | A-Y@(B&C) | cell_fall | 0.6 | 0.1 | 16.768 | 14.691 | +12.4% | 2.515 | pass |
| sky130_fd_sc_hdll__nand3_2 | A-Y@(B&C) | cell_rise | 0.6 | 0.1 | 9.935 | 8.529 | +14.2% | 1.490 | pass |
| sky130_fd_sc_hdll__nand3_2 | A-Y@(B&C) | fall_transition | 0.6 | 0.1 | 15.182 | 14.268 | +6.0% | 2.277 | pass |
| sky130_fd_sc_hdll__nand3_2 | A-Y@(B&C) | rise_transition | 0.6 | 0.1 | 12.861 | 12.218 | +5.0% | 1.929 | pass |
| sky130_fd_sc_hdll__nand3_2 | B-Y@(A&C) | cell_fall | 0.05 | 0.005 | 1.687 | 1.510 | +10.5% | 1.000 | pass |
| sky130_fd_sc_hdll__nand3_2 | B-Y@(A&C) | cell_rise | 0.05 | 0.005 | 1.111 | 1.158 | -4.2% | 1.000 | pass |
| sky130_fd_sc_hdll__nand3_2 | B-Y@(A&C) | fall_transition | 0.05 | 0.005 | 1.253 | 1.290 | -2.9% | 1.000 | pass |
| sky130_fd_sc_hdll__nand3_2 | B-Y@(A&C) | rise_transition | 0.05 | 0.005 | 1.270 | 1.396 | -10.0% | 1.000 | pass |
| sky130_fd_sc_hdll__nand3_2 | B-Y@(A&C) | cell_fall | 0.6 | 0.1 | 16.582 | 14.207 | +14.3% | 2.487 | pass |
| sky130_fd_sc_hdll__nand3_2 | B-Y@(A&C) | cell_rise | 0.6 | 0.1 | 9.477 | 9.029 | +4.7% | 1.422 | pass |
| sky130_fd_sc_hdll__nand3_2 | B-Y@(A&C) | fall_transition | 0.6 | 0.1 | 15.715 | 15.081 | +4.0% | 2.357 | pass |
| sky130_fd_sc_hdll__nand3_2 | B-Y@(A&C) | rise_transition | 0.6 | 0.1 | 12.260 | 12.865 | -4.9% | 1.839 | pass |
| sky130_fd_sc_hdll__nand3_2 | C-Y@(A&B) | cell_fall | 0.05 | 0.005 | 1.726 | 1.553 | +10.0% | 1.000 | pass |
| sky130_fd_sc_hdll__nand3_2 | C-Y@(A&B) | cell_rise | 0.05 | 0.005 | 1.352 | 1.335 | +1.3% | 1.000 | pass |
| sky130_fd_sc_hdll__nand3_2 | C-Y@(A&B) | fall_transition | 0.05 | 0.005 | 1.288 | 1.293 | -0.4% | 1.000 | pass |
| sky130_fd_sc_hdll__nand3_2 | C-Y@(A&B) | rise_transition | 0.05 | 0.005 | 1.620 | 1.596 | +1.4% | 1.000 | pass |
| sky130_fd_sc_hdll__nand3_2 | C-Y@(A&B) | cell_fall | 0.6 | 0.1 | 16.965 | 14.483 | +14.6% | 2.545 | pass |
| sky130_fd_sc_hdll__nand3_2 | C-Y@(A&B) | cell_rise | 0.6 | 0.1 | 9.500 | 9.005 | +5.2% | 1.425 | pass |
| sky130_fd_sc_hdll__nand3_2 | C-Y@(A&B) | fall_transition | 0.6 | 0.1 | 15.807 | 15.243 | +3.6% | 2.371 | pass |
| sky130_fd_sc_hdll__nand3_2 | C-Y@(A&B) | rise_transition | 0.6 | 0.1 | 12.320 | 12.757 | -3.5% | 1.848 | pass |

### Left out of the written library

Every sigma table of the arcs below is left out of the written library, because at least one of them missed above and stands in signoff/pending. A timing group that carried sigma on one edge only would give zero sigma on the other in a POCV run, so these arcs keep their nominal tables and no sigma.

| cell | arc | tables that missed |
|---|---|---|
| sky130_fd_sc_hd__nand3_2 | A-Y | cell_fall, fall_transition |
| sky130_fd_sc_hd__nand3_2 | B-Y | cell_fall |
