<!-- Written by python3 -m clover_sigma report from runs main-20261220-1650, offgrid-ci-20261220-1651 and midtable-main-20261220-1650 and signoff's report; do not edit -->
# First cells

We characterised the first cells at tt_025C_1v80 in run main-20261220-1650 (200 Monte Carlo samples, section tt_mm). The nominal tables were then judged by `signoff run` on each library.

## Against the kit and against ngspice

The kit median error is the median of |ours / kit - 1| over every delay and slew entry of the cell, from signoff's reference table. The worst arc error is the largest |table / ngspice - 1| among the points that signoff's arcs check simulated again, taken to the nearer end of the range that signoff found over side states and input histories. signoff allows 5% or 2 ps, whichever is larger, so a short delay can pass above 5%.

| cell | kit median error | worst arc error | at | index points (slew x load) |
|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_4 | 4.05% | 1.13% (0.40 ps) | tt_025C_1v80/slew/A-Y/rise/between | 11 x 13 |
| sky130_fd_sc_hd__nand3_2 | 5.23% | 1.54% (2.82 ps) | tt_025C_1v80/slew/A-Y/rise/between | 12 x 13 |
| sky130_fd_sc_hd__a21oi_1 | 5.23% | 3.09% (7.00 ps) | tt_025C_1v80/slew/A2-Y/rise/between | 12 x 15 |
| sky130_fd_sc_hd__xor2_1 | 8.90% | 3.69% (6.70 ps) | tt_025C_1v80/delay/A-X~neg/rise/between | 10 x 13 |
| sky130_fd_sc_hd (signoff's figure) | 5.93% | | | |
| sky130_fd_sc_hdll__clkinv_4 | 4.14% | 0.92% (1.21 ps) | tt_025C_1v80/slew/A-Y/rise/between | 11 x 13 |
| sky130_fd_sc_hdll__nand3_2 | 5.01% | 1.01% (1.34 ps) | tt_025C_1v80/slew/A-Y@(B&C)/fall/between | 11 x 13 |
| sky130_fd_sc_hdll__a21oi_1 | 5.34% | 4.82% (6.57 ps) | tt_025C_1v80/slew/A2-Y@(A1&!B1)/rise/between | 11 x 13 |
| sky130_fd_sc_hdll__mux2_1 | 7.33% | 2.84% (3.11 ps) | tt_025C_1v80/slew/A1-X@(!A0&S)/fall/between | 9 x 10 |
| sky130_fd_sc_hdll__xor2_1 | 9.16% | 4.77% (9.85 ps) | tt_025C_1v80/delay/B-X@(A)/rise | 10 x 13 |
| sky130_fd_sc_hdll (signoff's figure) | 6.34% | | | |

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
| sky130_fd_sc_hd__a21oi_1 | A1 to Y | cell_rise | 200.48 | 3.029 | 3.022 | 1765.1 | 27.94 | 28.04 |
| sky130_fd_sc_hd__a21oi_1 | A1 to Y | cell_fall | 102.59 | 4.055 | 4.283 | 930.8 | 47.21 | 49.51 |
| sky130_fd_sc_hd__a21oi_1 | A1 to Y | rise_transition | 168.63 | 2.662 | 2.611 | 1593.0 | 25.55 | 24.85 |
| sky130_fd_sc_hd__a21oi_1 | A1 to Y | fall_transition | 72.53 | 1.309 | 1.334 | 745.0 | 6.88 | 6.85 |
| sky130_fd_sc_hd__a21oi_1 | A2 to Y | cell_rise | 219.99 | 3.397 | 3.422 | 1785.4 | 28.30 | 28.36 |
| sky130_fd_sc_hd__a21oi_1 | A2 to Y | cell_fall | 100.68 | 4.359 | 4.161 | 851.9 | 48.47 | 46.43 |
| sky130_fd_sc_hd__a21oi_1 | A2 to Y | rise_transition | 185.26 | 3.057 | 3.085 | 1609.9 | 25.94 | 25.58 |
| sky130_fd_sc_hd__a21oi_1 | A2 to Y | fall_transition | 69.77 | 1.866 | 1.974 | 676.5 | 11.60 | 12.47 |
| sky130_fd_sc_hd__a21oi_1 | B1 to Y | cell_rise | 201.56 | 3.350 | 3.285 | 1823.2 | 28.45 | 27.82 |
| sky130_fd_sc_hd__a21oi_1 | B1 to Y | cell_fall | 72.18 | 3.949 | 3.807 | 720.8 | 47.22 | 45.43 |
| sky130_fd_sc_hd__a21oi_1 | B1 to Y | rise_transition | 185.13 | 3.077 | 3.104 | 1610.6 | 25.11 | 24.83 |
| sky130_fd_sc_hd__a21oi_1 | B1 to Y | fall_transition | 54.86 | 0.281 | 0.318 | 584.9 | 2.81 | 2.71 |
| sky130_fd_sc_hd__xor2_1 | A to X | cell_rise | 213.24 | 4.885 | 5.004 | 1358.0 | 47.85 | 49.32 |
| sky130_fd_sc_hd__xor2_1 | A to X | cell_fall | 206.68 | 4.233 | 4.470 | 826.0 | 21.80 | 23.20 |
| sky130_fd_sc_hd__xor2_1 | A to X | rise_transition | 181.65 | 2.885 | 2.981 | 1650.5 | 27.97 | 28.76 |
| sky130_fd_sc_hd__xor2_1 | A to X | fall_transition | 54.37 | 1.458 | 1.538 | 349.2 | 13.77 | 14.34 |
| sky130_fd_sc_hd__xor2_1 | A to X | cell_rise | 229.41 | 3.561 | 3.659 | 1834.4 | 29.12 | 29.86 |
| sky130_fd_sc_hd__xor2_1 | A to X | cell_fall | 103.53 | 4.375 | 4.600 | 871.9 | 48.62 | 50.37 |
| sky130_fd_sc_hd__xor2_1 | A to X | rise_transition | 198.03 | 3.262 | 3.228 | 1675.5 | 27.21 | 26.73 |
| sky130_fd_sc_hd__xor2_1 | A to X | fall_transition | 73.80 | 2.038 | 2.120 | 695.2 | 12.35 | 12.79 |
| sky130_fd_sc_hd__xor2_1 | B to X | cell_rise | 217.89 | 5.479 | 5.561 | 1330.1 | 47.55 | 48.72 |
| sky130_fd_sc_hd__xor2_1 | B to X | cell_fall | 195.88 | 4.149 | 4.370 | 831.1 | 22.12 | 23.51 |
| sky130_fd_sc_hd__xor2_1 | B to X | rise_transition | 197.99 | 3.267 | 3.233 | 1660.1 | 28.26 | 27.85 |
| sky130_fd_sc_hd__xor2_1 | B to X | fall_transition | 54.64 | 1.460 | 1.538 | 349.3 | 13.94 | 14.53 |
| sky130_fd_sc_hd__xor2_1 | B to X | cell_rise | 209.89 | 3.192 | 3.321 | 1814.2 | 28.78 | 29.76 |
| sky130_fd_sc_hd__xor2_1 | B to X | cell_fall | 105.12 | 4.107 | 4.218 | 952.0 | 47.30 | 47.89 |
| sky130_fd_sc_hd__xor2_1 | B to X | rise_transition | 181.53 | 2.877 | 2.973 | 1658.6 | 26.81 | 27.52 |
| sky130_fd_sc_hd__xor2_1 | B to X | fall_transition | 76.38 | 1.487 | 1.593 | 761.7 | 7.36 | 8.11 |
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
| sky130_fd_sc_hdll__a21oi_1 | A1 to Y when (A2&!B1) | cell_rise | 193.50 | 2.850 | 3.034 | 1366.8 | 20.67 | 22.25 |
| sky130_fd_sc_hdll__a21oi_1 | A1 to Y when (A2&!B1) | cell_fall | 86.54 | 3.409 | 3.209 | 660.7 | 35.35 | 33.22 |
| sky130_fd_sc_hdll__a21oi_1 | A1 to Y when (A2&!B1) | rise_transition | 216.34 | 3.303 | 3.482 | 1572.5 | 25.14 | 26.12 |
| sky130_fd_sc_hdll__a21oi_1 | A1 to Y when (A2&!B1) | fall_transition | 81.47 | 1.893 | 1.777 | 699.8 | 6.15 | 5.60 |
| sky130_fd_sc_hdll__a21oi_1 | A2 to Y when (A1&!B1) | cell_rise | 215.48 | 3.279 | 3.345 | 1390.1 | 21.08 | 21.17 |
| sky130_fd_sc_hdll__a21oi_1 | A2 to Y when (A1&!B1) | cell_fall | 86.56 | 3.505 | 3.196 | 606.1 | 36.17 | 33.20 |
| sky130_fd_sc_hdll__a21oi_1 | A2 to Y when (A1&!B1) | rise_transition | 241.32 | 3.910 | 3.810 | 1597.9 | 25.74 | 25.48 |
| sky130_fd_sc_hdll__a21oi_1 | A2 to Y when (A1&!B1) | fall_transition | 80.16 | 2.390 | 2.241 | 627.0 | 9.73 | 9.37 |
| sky130_fd_sc_hdll__a21oi_1 | B1 to Y when (!A1&!A2) | cell_rise | 138.04 | 2.284 | 2.251 | 1181.6 | 17.55 | 17.13 |
| sky130_fd_sc_hdll__a21oi_1 | B1 to Y when (!A1&!A2) | cell_fall | 59.20 | 2.996 | 3.056 | 505.5 | 35.30 | 36.01 |
| sky130_fd_sc_hdll__a21oi_1 | B1 to Y when (!A1&!A2) | rise_transition | 157.14 | 2.604 | 2.602 | 1180.2 | 17.04 | 17.08 |
| sky130_fd_sc_hdll__a21oi_1 | B1 to Y when (!A1&!A2) | fall_transition | 52.03 | 0.172 | 0.203 | 547.7 | 2.53 | 2.58 |
| sky130_fd_sc_hdll__a21oi_1 | B1 to Y when (!A1&A2) | cell_rise | 168.62 | 2.820 | 2.876 | 1396.1 | 21.29 | 21.49 |
| sky130_fd_sc_hdll__a21oi_1 | B1 to Y when (!A1&A2) | cell_fall | 59.53 | 2.995 | 3.055 | 506.0 | 35.31 | 36.03 |
| sky130_fd_sc_hdll__a21oi_1 | B1 to Y when (!A1&A2) | rise_transition | 216.17 | 3.320 | 3.498 | 1570.4 | 24.64 | 25.78 |
| sky130_fd_sc_hdll__a21oi_1 | B1 to Y when (!A1&A2) | fall_transition | 51.67 | 0.174 | 0.208 | 547.1 | 2.53 | 2.56 |
| sky130_fd_sc_hdll__a21oi_1 | B1 to Y when (A1&!A2) | cell_rise | 194.45 | 3.329 | 3.277 | 1422.1 | 21.78 | 21.33 |
| sky130_fd_sc_hdll__a21oi_1 | B1 to Y when (A1&!A2) | cell_fall | 59.79 | 2.997 | 3.061 | 506.9 | 35.32 | 36.07 |
| sky130_fd_sc_hdll__a21oi_1 | B1 to Y when (A1&!A2) | rise_transition | 241.27 | 3.915 | 3.815 | 1595.5 | 25.38 | 25.21 |
| sky130_fd_sc_hdll__a21oi_1 | B1 to Y when (A1&!A2) | fall_transition | 58.11 | 0.448 | 0.500 | 556.2 | 2.55 | 2.63 |
| sky130_fd_sc_hdll__mux2_1 | A0 to X when (!A1&!S) | cell_rise | 201.79 | 7.803 | 7.615 | 1257.5 | 63.62 | 61.14 |
| sky130_fd_sc_hdll__mux2_1 | A0 to X when (!A1&!S) | cell_fall | 347.56 | 10.927 | 11.616 | 1223.4 | 29.94 | 32.24 |
| sky130_fd_sc_hdll__mux2_1 | A0 to X when (!A1&!S) | rise_transition | 143.96 | 2.944 | 2.943 | 1798.7 | 39.96 | 40.69 |
| sky130_fd_sc_hdll__mux2_1 | A0 to X when (!A1&!S) | fall_transition | 124.58 | 3.435 | 3.752 | 721.5 | 27.24 | 29.88 |
| sky130_fd_sc_hdll__mux2_1 | A0 to X when (A1&!S) | cell_rise | 203.70 | 7.813 | 7.609 | 1260.6 | 63.57 | 61.05 |
| sky130_fd_sc_hdll__mux2_1 | A0 to X when (A1&!S) | cell_fall | 385.55 | 11.443 | 12.023 | 1248.4 | 29.18 | 31.32 |
| sky130_fd_sc_hdll__mux2_1 | A0 to X when (A1&!S) | rise_transition | 145.99 | 2.923 | 2.904 | 1798.3 | 39.94 | 40.68 |
| sky130_fd_sc_hdll__mux2_1 | A0 to X when (A1&!S) | fall_transition | 118.28 | 2.206 | 2.405 | 708.4 | 28.02 | 30.71 |
| sky130_fd_sc_hdll__mux2_1 | A1 to X when (!A0&S) | cell_rise | 204.53 | 7.981 | 7.584 | 1261.9 | 63.74 | 62.93 |
| sky130_fd_sc_hdll__mux2_1 | A1 to X when (!A0&S) | cell_fall | 355.21 | 11.094 | 10.961 | 1231.8 | 30.04 | 30.80 |
| sky130_fd_sc_hdll__mux2_1 | A1 to X when (!A0&S) | rise_transition | 143.84 | 2.944 | 2.949 | 1799.2 | 39.94 | 40.68 |
| sky130_fd_sc_hdll__mux2_1 | A1 to X when (!A0&S) | fall_transition | 124.71 | 3.526 | 3.674 | 722.7 | 27.16 | 29.76 |
| sky130_fd_sc_hdll__mux2_1 | A1 to X when (A0&S) | cell_rise | 208.94 | 8.112 | 7.662 | 1271.2 | 63.79 | 62.89 |
| sky130_fd_sc_hdll__mux2_1 | A1 to X when (A0&S) | cell_fall | 404.92 | 12.007 | 11.732 | 1268.6 | 29.33 | 30.04 |
| sky130_fd_sc_hdll__mux2_1 | A1 to X when (A0&S) | rise_transition | 146.69 | 2.918 | 2.886 | 1798.8 | 39.95 | 40.67 |
| sky130_fd_sc_hdll__mux2_1 | A1 to X when (A0&S) | fall_transition | 119.18 | 2.214 | 2.290 | 708.8 | 28.05 | 30.71 |
| sky130_fd_sc_hdll__mux2_1 | S to X when (!A0&A1) | cell_rise | 206.37 | 8.314 | 7.313 | 1253.8 | 65.52 | 59.88 |
| sky130_fd_sc_hdll__mux2_1 | S to X when (!A0&A1) | cell_fall | 412.95 | 11.693 | 12.300 | 1203.1 | 29.83 | 32.70 |
| sky130_fd_sc_hdll__mux2_1 | S to X when (!A0&A1) | rise_transition | 143.84 | 2.944 | 2.949 | 1798.8 | 39.96 | 40.68 |
| sky130_fd_sc_hdll__mux2_1 | S to X when (!A0&A1) | fall_transition | 118.27 | 2.209 | 2.406 | 709.7 | 27.95 | 30.62 |
| sky130_fd_sc_hdll__mux2_1 | S to X when (A0&!A1) | cell_rise | 291.12 | 7.850 | 8.136 | 1543.1 | 32.05 | 31.99 |
| sky130_fd_sc_hdll__mux2_1 | S to X when (A0&!A1) | cell_fall | 416.74 | 12.964 | 12.655 | 883.0 | 60.92 | 58.21 |
| sky130_fd_sc_hdll__mux2_1 | S to X when (A0&!A1) | rise_transition | 144.10 | 2.937 | 2.937 | 1797.0 | 40.02 | 40.72 |
| sky130_fd_sc_hdll__mux2_1 | S to X when (A0&!A1) | fall_transition | 119.19 | 2.216 | 2.290 | 703.0 | 28.32 | 30.95 |
| sky130_fd_sc_hdll__xor2_1 | A to X when (!B) | cell_rise | 211.12 | 4.247 | 4.708 | 1064.6 | 37.26 | 40.51 |
| sky130_fd_sc_hdll__xor2_1 | A to X when (!B) | cell_fall | 213.98 | 4.444 | 4.544 | 720.8 | 16.16 | 16.05 |
| sky130_fd_sc_hdll__xor2_1 | A to X when (!B) | rise_transition | 237.87 | 3.656 | 3.983 | 1607.4 | 26.80 | 29.18 |
| sky130_fd_sc_hdll__xor2_1 | A to X when (!B) | fall_transition | 70.26 | 1.757 | 1.846 | 319.6 | 11.65 | 12.27 |
| sky130_fd_sc_hdll__xor2_1 | A to X when (B) | cell_rise | 229.77 | 3.529 | 3.690 | 1413.6 | 21.48 | 22.47 |
| sky130_fd_sc_hdll__xor2_1 | A to X when (B) | cell_fall | 90.09 | 3.607 | 3.564 | 614.6 | 36.23 | 35.05 |
| sky130_fd_sc_hdll__xor2_1 | A to X when (B) | rise_transition | 263.14 | 4.262 | 4.509 | 1639.0 | 26.50 | 27.37 |
| sky130_fd_sc_hdll__xor2_1 | A to X when (B) | fall_transition | 86.48 | 2.653 | 2.785 | 637.3 | 10.15 | 10.80 |
| sky130_fd_sc_hdll__xor2_1 | B to X when (!A) | cell_rise | 220.45 | 4.943 | 5.206 | 1041.7 | 37.37 | 38.41 |
| sky130_fd_sc_hdll__xor2_1 | B to X when (!A) | cell_fall | 200.30 | 4.449 | 4.515 | 736.9 | 15.93 | 15.80 |
| sky130_fd_sc_hdll__xor2_1 | B to X when (!A) | rise_transition | 263.12 | 4.264 | 4.511 | 1623.3 | 27.31 | 28.26 |
| sky130_fd_sc_hdll__xor2_1 | B to X when (!A) | fall_transition | 70.57 | 1.755 | 1.847 | 319.7 | 11.70 | 12.42 |
| sky130_fd_sc_hdll__xor2_1 | B to X when (A) | cell_rise | 205.77 | 3.063 | 3.298 | 1389.9 | 21.07 | 22.47 |
| sky130_fd_sc_hdll__xor2_1 | B to X when (A) | cell_fall | 89.59 | 3.546 | 3.738 | 669.5 | 35.38 | 37.09 |
| sky130_fd_sc_hdll__xor2_1 | B to X when (A) | rise_transition | 237.63 | 3.653 | 3.977 | 1612.8 | 25.91 | 28.17 |
| sky130_fd_sc_hdll__xor2_1 | B to X when (A) | fall_transition | 87.59 | 2.179 | 2.276 | 709.4 | 6.28 | 6.20 |

## Off the sigma grid

Run offgrid-ci-20261220-1651 judged the committed figures of a 1000-sample run (seed 90059) at two points of clkinv_4 and nand3_2, one inside the first interval and one inside the last of the 3 x 3 subgrid on both axes, and compared the sigma with the bilinear interpolation of the unfiltered tables. A table misses where the two differ by more than 15% of the entry or 1 ps, whichever is larger. Percentages are of the entry, and positive where the table is high.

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

## Mid-table gate

Run midtable-main-20261220-1650 ran 1000 Monte Carlo samples (seed 61483) at one point of every cell inside the fourth interval of both axes, and compared the sigma with the bilinear interpolation of the unfiltered tables. A table misses where the two differ by more than 15% of the entry, with no floor. Percentages are of the entry, and positive where the table is high.

| cell | arc | table | input transition | load | table (ps) | Monte Carlo (ps) | off by | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_4 | A-Y | cell_fall | 0.2 | 0.04 | 5.864 | 5.952 | -1.5% | 0.880 | pass |
| sky130_fd_sc_hd__clkinv_4 | A-Y | cell_rise | 0.2 | 0.04 | 1.015 | 1.022 | -0.7% | 0.152 | pass |
| sky130_fd_sc_hd__clkinv_4 | A-Y | fall_transition | 0.2 | 0.04 | 0.969 | 0.832 | +14.1% | 0.145 | pass |
| sky130_fd_sc_hd__clkinv_4 | A-Y | rise_transition | 0.2 | 0.04 | 0.360 | 0.327 | +9.2% | 0.054 | pass |
| sky130_fd_sc_hd__nand3_2 | A-Y | cell_fall | 0.2 | 0.02 | 4.592 | 4.814 | -4.8% | 0.689 | pass |
| sky130_fd_sc_hd__nand3_2 | A-Y | cell_rise | 0.2 | 0.02 | 2.140 | 2.098 | +2.0% | 0.321 | pass |
| sky130_fd_sc_hd__nand3_2 | A-Y | fall_transition | 0.2 | 0.02 | 1.682 | 1.714 | -1.9% | 0.252 | pass |
| sky130_fd_sc_hd__nand3_2 | A-Y | rise_transition | 0.2 | 0.02 | 1.494 | 1.486 | +0.5% | 0.224 | pass |
| sky130_fd_sc_hd__nand3_2 | B-Y | cell_fall | 0.2 | 0.02 | 4.835 | 4.976 | -2.9% | 0.725 | pass |
| sky130_fd_sc_hd__nand3_2 | B-Y | cell_rise | 0.2 | 0.02 | 2.329 | 2.454 | -5.4% | 0.349 | pass |
| sky130_fd_sc_hd__nand3_2 | B-Y | fall_transition | 0.2 | 0.02 | 2.102 | 2.204 | -4.9% | 0.315 | pass |
| sky130_fd_sc_hd__nand3_2 | B-Y | rise_transition | 0.2 | 0.02 | 1.740 | 1.846 | -6.1% | 0.261 | pass |
| sky130_fd_sc_hd__nand3_2 | C-Y | cell_fall | 0.2 | 0.02 | 5.051 | 5.029 | +0.4% | 0.758 | pass |
| sky130_fd_sc_hd__nand3_2 | C-Y | cell_rise | 0.2 | 0.02 | 2.506 | 2.565 | -2.3% | 0.376 | pass |
| sky130_fd_sc_hd__nand3_2 | C-Y | fall_transition | 0.2 | 0.02 | 2.323 | 2.474 | -6.5% | 0.348 | pass |
| sky130_fd_sc_hd__nand3_2 | C-Y | rise_transition | 0.2 | 0.02 | 1.945 | 2.000 | -2.8% | 0.292 | pass |
| sky130_fd_sc_hd__a21oi_1 | A1-Y | cell_fall | 0.2 | 0.01 | 6.517 | 6.230 | +4.4% | 0.977 | pass |
| sky130_fd_sc_hd__a21oi_1 | A1-Y | cell_rise | 0.2 | 0.01 | 4.481 | 4.531 | -1.1% | 0.672 | pass |
| sky130_fd_sc_hd__a21oi_1 | A1-Y | fall_transition | 0.2 | 0.01 | 1.547 | 1.507 | +2.6% | 0.232 | pass |
| sky130_fd_sc_hd__a21oi_1 | A1-Y | rise_transition | 0.2 | 0.01 | 4.026 | 4.052 | -0.6% | 0.604 | pass |
| sky130_fd_sc_hd__a21oi_1 | A2-Y | cell_fall | 0.2 | 0.01 | 6.840 | 6.719 | +1.8% | 1.026 | pass |
| sky130_fd_sc_hd__a21oi_1 | A2-Y | cell_rise | 0.2 | 0.01 | 4.842 | 4.887 | -0.9% | 0.726 | pass |
| sky130_fd_sc_hd__a21oi_1 | A2-Y | fall_transition | 0.2 | 0.01 | 2.419 | 2.325 | +3.9% | 0.363 | pass |
| sky130_fd_sc_hd__a21oi_1 | A2-Y | rise_transition | 0.2 | 0.01 | 4.413 | 4.442 | -0.7% | 0.662 | pass |
| sky130_fd_sc_hd__a21oi_1 | B1-Y | cell_fall | 0.2 | 0.01 | 6.389 | 6.669 | -4.4% | 0.958 | pass |
| sky130_fd_sc_hd__a21oi_1 | B1-Y | cell_rise | 0.2 | 0.01 | 4.774 | 4.797 | -0.5% | 0.716 | pass |
| sky130_fd_sc_hd__a21oi_1 | B1-Y | fall_transition | 0.2 | 0.01 | 0.423 | 0.425 | -0.6% | 0.063 | pass |
| sky130_fd_sc_hd__a21oi_1 | B1-Y | rise_transition | 0.2 | 0.01 | 4.476 | 4.501 | -0.6% | 0.671 | pass |
| sky130_fd_sc_hd__xor2_1 | A-X[negative_unate] | cell_fall | 0.2 | 0.01 | 6.861 | 6.992 | -1.9% | 1.029 | pass |
| sky130_fd_sc_hd__xor2_1 | A-X[negative_unate] | cell_rise | 0.2 | 0.01 | 4.972 | 4.837 | +2.7% | 0.746 | pass |
| sky130_fd_sc_hd__xor2_1 | A-X[negative_unate] | fall_transition | 0.2 | 0.01 | 2.559 | 2.630 | -2.8% | 0.384 | pass |
| sky130_fd_sc_hd__xor2_1 | A-X[negative_unate] | rise_transition | 0.2 | 0.01 | 4.577 | 4.495 | +1.8% | 0.687 | pass |
| sky130_fd_sc_hd__xor2_1 | A-X[positive_unate] | cell_fall | 0.2 | 0.01 | 4.982 | 5.064 | -1.6% | 0.747 | pass |
| sky130_fd_sc_hd__xor2_1 | A-X[positive_unate] | cell_rise | 0.2 | 0.01 | 7.459 | 7.721 | -3.5% | 1.119 | pass |
| sky130_fd_sc_hd__xor2_1 | A-X[positive_unate] | fall_transition | 0.2 | 0.01 | 2.057 | 2.110 | -2.6% | 0.309 | pass |
| sky130_fd_sc_hd__xor2_1 | A-X[positive_unate] | rise_transition | 0.2 | 0.01 | 4.229 | 4.157 | +1.7% | 0.634 | pass |
| sky130_fd_sc_hd__xor2_1 | B-X[negative_unate] | cell_fall | 0.2 | 0.01 | 6.517 | 6.598 | -1.2% | 0.978 | pass |
| sky130_fd_sc_hd__xor2_1 | B-X[negative_unate] | cell_rise | 0.2 | 0.01 | 4.611 | 4.500 | +2.4% | 0.692 | pass |
| sky130_fd_sc_hd__xor2_1 | B-X[negative_unate] | fall_transition | 0.2 | 0.01 | 1.689 | 1.735 | -2.7% | 0.253 | pass |
| sky130_fd_sc_hd__xor2_1 | B-X[negative_unate] | rise_transition | 0.2 | 0.01 | 4.201 | 4.139 | +1.5% | 0.630 | pass |
| sky130_fd_sc_hd__xor2_1 | B-X[positive_unate] | cell_fall | 0.2 | 0.01 | 4.801 | 4.997 | -4.1% | 0.720 | pass |
| sky130_fd_sc_hd__xor2_1 | B-X[positive_unate] | cell_rise | 0.2 | 0.01 | 8.008 | 7.906 | +1.3% | 1.201 | pass |
| sky130_fd_sc_hd__xor2_1 | B-X[positive_unate] | fall_transition | 0.2 | 0.01 | 2.042 | 2.102 | -2.9% | 0.306 | pass |
| sky130_fd_sc_hd__xor2_1 | B-X[positive_unate] | rise_transition | 0.2 | 0.01 | 4.744 | 4.606 | +2.9% | 0.712 | pass |
| sky130_fd_sc_hdll__clkinv_4 | A-Y | cell_fall | 0.2 | 0.03 | 4.443 | 4.479 | -0.8% | 0.666 | pass |
| sky130_fd_sc_hdll__clkinv_4 | A-Y | cell_rise | 0.2 | 0.03 | 0.781 | 0.749 | +4.2% | 0.117 | pass |
| sky130_fd_sc_hdll__clkinv_4 | A-Y | fall_transition | 0.2 | 0.03 | 1.216 | 0.997 | +18.0% | 0.182 | miss |
| sky130_fd_sc_hdll__clkinv_4 | A-Y | rise_transition | 0.2 | 0.03 | 0.482 | 0.456 | +5.3% | 0.072 | pass |
| sky130_fd_sc_hdll__nand3_2 | A-Y@(B&C) | cell_fall | 0.2 | 0.018 | 3.827 | 3.933 | -2.8% | 0.574 | pass |
| sky130_fd_sc_hdll__nand3_2 | A-Y@(B&C) | cell_rise | 0.2 | 0.018 | 2.029 | 2.041 | -0.6% | 0.304 | pass |
| sky130_fd_sc_hdll__nand3_2 | A-Y@(B&C) | fall_transition | 0.2 | 0.018 | 2.394 | 2.434 | -1.7% | 0.359 | pass |
| sky130_fd_sc_hdll__nand3_2 | A-Y@(B&C) | rise_transition | 0.2 | 0.018 | 2.344 | 2.363 | -0.8% | 0.352 | pass |
| sky130_fd_sc_hdll__nand3_2 | B-Y@(A&C) | cell_fall | 0.2 | 0.018 | 3.921 | 3.976 | -1.4% | 0.588 | pass |
| sky130_fd_sc_hdll__nand3_2 | B-Y@(A&C) | cell_rise | 0.2 | 0.018 | 2.287 | 2.332 | -2.0% | 0.343 | pass |
| sky130_fd_sc_hdll__nand3_2 | B-Y@(A&C) | fall_transition | 0.2 | 0.018 | 2.831 | 2.893 | -2.2% | 0.425 | pass |
| sky130_fd_sc_hdll__nand3_2 | B-Y@(A&C) | rise_transition | 0.2 | 0.018 | 2.725 | 2.790 | -2.4% | 0.409 | pass |
| sky130_fd_sc_hdll__nand3_2 | C-Y@(A&B) | cell_fall | 0.2 | 0.018 | 4.084 | 4.026 | +1.4% | 0.613 | pass |
| sky130_fd_sc_hdll__nand3_2 | C-Y@(A&B) | cell_rise | 0.2 | 0.018 | 2.491 | 2.455 | +1.5% | 0.374 | pass |
| sky130_fd_sc_hdll__nand3_2 | C-Y@(A&B) | fall_transition | 0.2 | 0.018 | 2.988 | 3.068 | -2.7% | 0.448 | pass |
| sky130_fd_sc_hdll__nand3_2 | C-Y@(A&B) | rise_transition | 0.2 | 0.018 | 3.072 | 3.014 | +1.9% | 0.461 | pass |
| sky130_fd_sc_hdll__a21oi_1 | A1-Y@(A2&!B1) | cell_fall | 0.2 | 0.008 | 5.000 | 5.125 | -2.5% | 0.750 | pass |
| sky130_fd_sc_hdll__a21oi_1 | A1-Y@(A2&!B1) | cell_rise | 0.2 | 0.008 | 4.070 | 3.973 | +2.4% | 0.611 | pass |
| sky130_fd_sc_hdll__a21oi_1 | A1-Y@(A2&!B1) | fall_transition | 0.2 | 0.008 | 2.126 | 2.139 | -0.6% | 0.319 | pass |
| sky130_fd_sc_hdll__a21oi_1 | A1-Y@(A2&!B1) | rise_transition | 0.2 | 0.008 | 4.894 | 4.790 | +2.1% | 0.734 | pass |
| sky130_fd_sc_hdll__a21oi_1 | A2-Y@(A1&!B1) | cell_fall | 0.2 | 0.008 | 5.315 | 5.242 | +1.4% | 0.797 | pass |
| sky130_fd_sc_hdll__a21oi_1 | A2-Y@(A1&!B1) | cell_rise | 0.2 | 0.008 | 4.494 | 4.522 | -0.6% | 0.674 | pass |
| sky130_fd_sc_hdll__a21oi_1 | A2-Y@(A1&!B1) | fall_transition | 0.2 | 0.008 | 3.026 | 3.114 | -2.9% | 0.454 | pass |
| sky130_fd_sc_hdll__a21oi_1 | A2-Y@(A1&!B1) | rise_transition | 0.2 | 0.008 | 5.469 | 5.503 | -0.6% | 0.820 | pass |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(!A1&!A2) | cell_fall | 0.2 | 0.008 | 4.834 | 4.795 | +0.8% | 0.725 | pass |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(!A1&!A2) | cell_rise | 0.2 | 0.008 | 3.287 | 3.246 | +1.2% | 0.493 | pass |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(!A1&!A2) | fall_transition | 0.2 | 0.008 | 0.371 | 0.342 | +8.1% | 0.056 | pass |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(!A1&!A2) | rise_transition | 0.2 | 0.008 | 3.874 | 3.824 | +1.3% | 0.581 | pass |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(!A1&A2) | cell_fall | 0.2 | 0.008 | 4.831 | 4.795 | +0.8% | 0.725 | pass |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(!A1&A2) | cell_rise | 0.2 | 0.008 | 4.043 | 3.963 | +2.0% | 0.606 | pass |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(!A1&A2) | fall_transition | 0.2 | 0.008 | 0.361 | 0.343 | +5.1% | 0.054 | pass |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(!A1&A2) | rise_transition | 0.2 | 0.008 | 4.917 | 4.809 | +2.2% | 0.738 | pass |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(A1&!A2) | cell_fall | 0.2 | 0.008 | 4.835 | 4.794 | +0.9% | 0.725 | pass |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(A1&!A2) | cell_rise | 0.2 | 0.008 | 4.547 | 4.520 | +0.6% | 0.682 | pass |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(A1&!A2) | fall_transition | 0.2 | 0.008 | 0.494 | 0.430 | +13.0% | 0.074 | pass |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(A1&!A2) | rise_transition | 0.2 | 0.008 | 5.479 | 5.510 | -0.6% | 0.822 | pass |
| sky130_fd_sc_hdll__mux2_1 | A0-X@(!A1&!S) | cell_fall | 0.2 | 0.012 | 11.731 | 11.534 | +1.7% | 1.760 | pass |
| sky130_fd_sc_hdll__mux2_1 | A0-X@(!A1&!S) | cell_rise | 0.2 | 0.012 | 10.377 | 9.940 | +4.2% | 1.557 | pass |
| sky130_fd_sc_hdll__mux2_1 | A0-X@(!A1&!S) | fall_transition | 0.2 | 0.012 | 4.109 | 4.046 | +1.5% | 0.616 | pass |
| sky130_fd_sc_hdll__mux2_1 | A0-X@(!A1&!S) | rise_transition | 0.2 | 0.012 | 4.369 | 4.511 | -3.3% | 0.655 | pass |
| sky130_fd_sc_hdll__mux2_1 | A0-X@(A1&!S) | cell_fall | 0.2 | 0.012 | 12.121 | 11.857 | +2.2% | 1.818 | pass |
| sky130_fd_sc_hdll__mux2_1 | A0-X@(A1&!S) | cell_rise | 0.2 | 0.012 | 10.434 | 10.074 | +3.4% | 1.565 | pass |
| sky130_fd_sc_hdll__mux2_1 | A0-X@(A1&!S) | fall_transition | 0.2 | 0.012 | 3.052 | 2.969 | +2.7% | 0.458 | pass |
| sky130_fd_sc_hdll__mux2_1 | A0-X@(A1&!S) | rise_transition | 0.2 | 0.012 | 4.326 | 4.461 | -3.1% | 0.649 | pass |
| sky130_fd_sc_hdll__mux2_1 | A1-X@(!A0&S) | cell_fall | 0.2 | 0.012 | 11.904 | 11.808 | +0.8% | 1.786 | pass |
| sky130_fd_sc_hdll__mux2_1 | A1-X@(!A0&S) | cell_rise | 0.2 | 0.012 | 10.489 | 9.654 | +8.0% | 1.573 | pass |
| sky130_fd_sc_hdll__mux2_1 | A1-X@(!A0&S) | fall_transition | 0.2 | 0.012 | 4.211 | 4.236 | -0.6% | 0.632 | pass |
| sky130_fd_sc_hdll__mux2_1 | A1-X@(!A0&S) | rise_transition | 0.2 | 0.012 | 4.369 | 4.489 | -2.7% | 0.655 | pass |
| sky130_fd_sc_hdll__mux2_1 | A1-X@(A0&S) | cell_fall | 0.2 | 0.012 | 12.664 | 12.511 | +1.2% | 1.900 | pass |
| sky130_fd_sc_hdll__mux2_1 | A1-X@(A0&S) | cell_rise | 0.2 | 0.012 | 10.646 | 9.915 | +6.9% | 1.597 | pass |
| sky130_fd_sc_hdll__mux2_1 | A1-X@(A0&S) | fall_transition | 0.2 | 0.012 | 3.044 | 3.004 | +1.3% | 0.457 | pass |
| sky130_fd_sc_hdll__mux2_1 | A1-X@(A0&S) | rise_transition | 0.2 | 0.012 | 4.317 | 4.413 | -2.2% | 0.648 | pass |
| sky130_fd_sc_hdll__mux2_1 | S-X@(!A0&A1) | cell_fall | 0.2 | 0.012 | 12.348 | 12.131 | +1.8% | 1.852 | pass |
| sky130_fd_sc_hdll__mux2_1 | S-X@(!A0&A1) | cell_rise | 0.2 | 0.012 | 11.023 | 10.583 | +4.0% | 1.653 | pass |
| sky130_fd_sc_hdll__mux2_1 | S-X@(!A0&A1) | fall_transition | 0.2 | 0.012 | 3.053 | 2.969 | +2.7% | 0.458 | pass |
| sky130_fd_sc_hdll__mux2_1 | S-X@(!A0&A1) | rise_transition | 0.2 | 0.012 | 4.367 | 4.488 | -2.8% | 0.655 | pass |
| sky130_fd_sc_hdll__mux2_1 | S-X@(A0&!A1) | cell_fall | 0.2 | 0.012 | 15.275 | 15.063 | +1.4% | 2.291 | pass |
| sky130_fd_sc_hdll__mux2_1 | S-X@(A0&!A1) | cell_rise | 0.2 | 0.012 | 8.537 | 8.614 | -0.9% | 1.281 | pass |
| sky130_fd_sc_hdll__mux2_1 | S-X@(A0&!A1) | fall_transition | 0.2 | 0.012 | 3.047 | 3.004 | +1.4% | 0.457 | pass |
| sky130_fd_sc_hdll__mux2_1 | S-X@(A0&!A1) | rise_transition | 0.2 | 0.012 | 4.381 | 4.510 | -2.9% | 0.657 | pass |
| sky130_fd_sc_hdll__xor2_1 | A-X@(!B) | cell_fall | 0.2 | 0.008 | 4.992 | 5.110 | -2.4% | 0.749 | pass |
| sky130_fd_sc_hdll__xor2_1 | A-X@(!B) | cell_rise | 0.2 | 0.008 | 6.351 | 6.409 | -0.9% | 0.953 | pass |
| sky130_fd_sc_hdll__xor2_1 | A-X@(!B) | fall_transition | 0.2 | 0.008 | 2.403 | 2.501 | -4.1% | 0.360 | pass |
| sky130_fd_sc_hdll__xor2_1 | A-X@(!B) | rise_transition | 0.2 | 0.008 | 5.226 | 5.319 | -1.8% | 0.784 | pass |
| sky130_fd_sc_hdll__xor2_1 | A-X@(B) | cell_fall | 0.2 | 0.008 | 5.569 | 5.306 | +4.7% | 0.835 | pass |
| sky130_fd_sc_hdll__xor2_1 | A-X@(B) | cell_rise | 0.2 | 0.008 | 4.724 | 4.807 | -1.8% | 0.709 | pass |
| sky130_fd_sc_hdll__xor2_1 | A-X@(B) | fall_transition | 0.2 | 0.008 | 3.188 | 3.239 | -1.6% | 0.478 | pass |
| sky130_fd_sc_hdll__xor2_1 | A-X@(B) | rise_transition | 0.2 | 0.008 | 5.802 | 5.938 | -2.3% | 0.870 | pass |
| sky130_fd_sc_hdll__xor2_1 | B-X@(!A) | cell_fall | 0.2 | 0.008 | 4.924 | 5.026 | -2.1% | 0.739 | pass |
| sky130_fd_sc_hdll__xor2_1 | B-X@(!A) | cell_rise | 0.2 | 0.008 | 6.995 | 6.976 | +0.3% | 1.049 | pass |
| sky130_fd_sc_hdll__xor2_1 | B-X@(!A) | fall_transition | 0.2 | 0.008 | 2.407 | 2.503 | -4.0% | 0.361 | pass |
| sky130_fd_sc_hdll__xor2_1 | B-X@(!A) | rise_transition | 0.2 | 0.008 | 5.919 | 5.941 | -0.4% | 0.888 | pass |
| sky130_fd_sc_hdll__xor2_1 | B-X@(A) | cell_fall | 0.2 | 0.008 | 5.472 | 4.982 | +8.9% | 0.821 | pass |
| sky130_fd_sc_hdll__xor2_1 | B-X@(A) | cell_rise | 0.2 | 0.008 | 4.288 | 4.319 | -0.7% | 0.643 | pass |
| sky130_fd_sc_hdll__xor2_1 | B-X@(A) | fall_transition | 0.2 | 0.008 | 2.550 | 2.359 | +7.5% | 0.382 | pass |
| sky130_fd_sc_hdll__xor2_1 | B-X@(A) | rise_transition | 0.2 | 0.008 | 5.215 | 5.315 | -1.9% | 0.782 | pass |

## Left out of the written library

Every sigma table of the arcs below is left out of the written library, because at least one of them missed above and stands in signoff/pending. A timing group that carried sigma on one edge only would give zero sigma on the other in a POCV run, so these arcs keep their nominal tables and no sigma.

| cell | arc | tables that missed |
|---|---|---|
| sky130_fd_sc_hdll__clkinv_4 | A-Y | fall_transition |
