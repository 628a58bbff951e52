<!-- Written by python3 -m clover_sigma report from run main-20261219-2213 and signoff's report of it; do not edit -->
# First cells

We characterised the first cells at tt_025C_1v80 in run main-20261219-2213 (200 Monte Carlo samples, section tt_mm). The nominal tables were then judged by `signoff run` on each library.

## Against the kit and against ngspice

The kit median error is the median of |ours / kit - 1| over every delay and slew entry of the cell, from signoff's reference table. The worst arc error is the largest |table / ngspice - 1| among the points that signoff's arcs check simulated again, taken to the nearer end of the range that signoff found over side states and input histories. signoff allows 5% or 2 ps, whichever is larger, so a short delay can pass above 5%.

| cell | kit median error | worst arc error | at | index points (slew x load) |
|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_4 | 4.07% | 0.96% (0.34 ps) | tt_025C_1v80/slew/A-Y/rise/between | 11 x 13 |
| sky130_fd_sc_hd__nand3_2 | 5.10% | 1.19% (1.93 ps) | tt_025C_1v80/slew/C-Y/rise/between | 11 x 13 |
| sky130_fd_sc_hd (signoff's figure) | 4.87% | | | |
| sky130_fd_sc_hdll__clkinv_4 | 4.10% | 0.82% (1.08 ps) | tt_025C_1v80/slew/A-Y/rise/between | 11 x 13 |
| sky130_fd_sc_hdll__nand3_2 | 5.00% | 1.03% (1.37 ps) | tt_025C_1v80/slew/A-Y@(B&C)/fall/between | 11 x 13 |
| sky130_fd_sc_hdll (signoff's figure) | 4.79% | | | |

## Monte Carlo sigma

Sigma of each table at the centre (index 4, 4) and the far corner (index 7, 7) of the kit's grid, in ps, with the nominal value there. Each is the sample standard deviation (n - 1) of the side state whose delay is written.

| cell | arc | table | centre: nominal | centre: sigma | far: nominal | far: sigma |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_4 | A to Y | cell_rise | 91.58 | 0.594 | 1675.5 | 11.13 |
| sky130_fd_sc_hd__clkinv_4 | A to Y | cell_fall | 82.39 | 3.749 | 1591.1 | 60.15 |
| sky130_fd_sc_hd__clkinv_4 | A to Y | rise_transition | 54.58 | 0.141 | 1397.3 | 10.65 |
| sky130_fd_sc_hd__clkinv_4 | A to Y | fall_transition | 54.91 | 0.319 | 1372.3 | 43.43 |
| sky130_fd_sc_hd__nand3_2 | A to Y | cell_rise | 120.33 | 1.366 | 1681.1 | 20.50 |
| sky130_fd_sc_hd__nand3_2 | A to Y | cell_fall | 105.72 | 2.851 | 1514.2 | 40.42 |
| sky130_fd_sc_hd__nand3_2 | A to Y | rise_transition | 84.23 | 0.994 | 1403.7 | 19.72 |
| sky130_fd_sc_hd__nand3_2 | A to Y | fall_transition | 87.72 | 1.175 | 1399.8 | 24.65 |
| sky130_fd_sc_hd__nand3_2 | B to Y | cell_rise | 132.37 | 1.579 | 1693.7 | 20.55 |
| sky130_fd_sc_hd__nand3_2 | B to Y | cell_fall | 114.06 | 3.311 | 1472.8 | 43.29 |
| sky130_fd_sc_hd__nand3_2 | B to Y | rise_transition | 91.98 | 1.248 | 1413.0 | 19.66 |
| sky130_fd_sc_hd__nand3_2 | B to Y | fall_transition | 85.54 | 1.421 | 1382.0 | 27.41 |
| sky130_fd_sc_hd__nand3_2 | C to Y | cell_rise | 140.46 | 1.664 | 1703.9 | 19.60 |
| sky130_fd_sc_hd__nand3_2 | C to Y | cell_fall | 113.22 | 3.184 | 1372.0 | 40.18 |
| sky130_fd_sc_hd__nand3_2 | C to Y | rise_transition | 99.21 | 1.374 | 1420.5 | 18.79 |
| sky130_fd_sc_hd__nand3_2 | C to Y | fall_transition | 84.28 | 1.589 | 1379.3 | 29.06 |
| sky130_fd_sc_hdll__clkinv_4 | A to Y | cell_rise | 80.96 | 0.497 | 1308.2 | 9.31 |
| sky130_fd_sc_hdll__clkinv_4 | A to Y | cell_fall | 69.12 | 2.724 | 1144.1 | 41.40 |
| sky130_fd_sc_hdll__clkinv_4 | A to Y | rise_transition | 59.94 | 0.281 | 1377.8 | 11.82 |
| sky130_fd_sc_hdll__clkinv_4 | A to Y | fall_transition | 58.10 | 0.643 | 1289.7 | 37.74 |
| sky130_fd_sc_hdll__nand3_2 | A to Y when (B&C) | cell_rise | 109.78 | 1.392 | 1366.3 | 17.90 |
| sky130_fd_sc_hdll__nand3_2 | A to Y when (B&C) | cell_fall | 90.73 | 2.526 | 1136.9 | 31.15 |
| sky130_fd_sc_hdll__nand3_2 | A to Y when (B&C) | rise_transition | 104.86 | 1.611 | 1479.9 | 23.38 |
| sky130_fd_sc_hdll__nand3_2 | A to Y when (B&C) | fall_transition | 102.42 | 1.667 | 1398.7 | 24.70 |
| sky130_fd_sc_hdll__nand3_2 | B to Y when (A&C) | cell_rise | 123.47 | 1.555 | 1380.5 | 16.96 |
| sky130_fd_sc_hdll__nand3_2 | B to Y when (A&C) | cell_fall | 100.97 | 2.581 | 1109.8 | 30.40 |
| sky130_fd_sc_hdll__nand3_2 | B to Y when (A&C) | rise_transition | 118.57 | 1.855 | 1494.3 | 22.27 |
| sky130_fd_sc_hdll__nand3_2 | B to Y when (A&C) | fall_transition | 101.60 | 1.874 | 1381.2 | 27.80 |
| sky130_fd_sc_hdll__nand3_2 | C to Y when (A&B) | cell_rise | 132.28 | 1.778 | 1391.6 | 16.84 |
| sky130_fd_sc_hdll__nand3_2 | C to Y when (A&B) | cell_fall | 102.01 | 2.726 | 1036.5 | 31.28 |
| sky130_fd_sc_hdll__nand3_2 | C to Y when (A&B) | rise_transition | 130.40 | 2.183 | 1506.1 | 22.20 |
| sky130_fd_sc_hdll__nand3_2 | C to Y when (A&B) | fall_transition | 100.85 | 1.968 | 1378.1 | 28.93 |
