<!-- Written by python3 -m clover_sigma report from run main-20261219-2249 and signoff's report of it; do not edit -->
# First cells

We characterised the first cells at tt_025C_1v80 in run main-20261219-2249 (200 Monte Carlo samples, section tt_mm). The nominal tables were then judged by `signoff run` on each library.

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
