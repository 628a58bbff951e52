<!-- Written by python3 -m clover_sigma report from runs main-20261221-2135, offgrid-main-20261221-2135 and midtable-main-20261221-2135 and signoff's report; do not edit -->
# First cells

We characterised the first cells at tt_025C_1v80 in run main-20261221-2135 (200 Monte Carlo samples, section tt_mm). The nominal tables were then judged by `signoff run` on each library.

## Against the kit and against ngspice

The kit median error is the median of |ours / kit - 1| over every delay and slew entry of the cell, from signoff's reference table. The worst arc error is the largest |table / ngspice - 1| among the points that signoff's arcs check simulated again, taken to the nearer end of the range that signoff found over side states and input histories. signoff allows 5% or 2 ps, whichever is larger, so a short delay can pass above 5%.

| cell | kit median error | worst arc error | at | index points (slew x load) |
|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_4 | 4.05% | 1.13% (0.40 ps) | tt_025C_1v80/slew/A-Y/rise/between | 11 x 13 |
| sky130_fd_sc_hd__nand3_2 | 5.18% | 1.26% (2.04 ps) | tt_025C_1v80/slew/C-Y/rise/between | 11 x 13 |
| sky130_fd_sc_hd__a21oi_1 | 5.60% | 0.81% (0.58 ps) | tt_025C_1v80/slew/A1-Y/rise/between | 12 x 15 |
| sky130_fd_sc_hd__mux2_1 | 7.63% | 0.70% (0.59 ps) | tt_025C_1v80/slew/S-X~neg/fall/between | 27 x 17 |
| sky130_fd_sc_hd__xor2_1 | 9.15% | 0.55% (0.60 ps) | tt_025C_1v80/delay/A-X~neg/fall/between | 10 x 13 |
| sky130_fd_sc_hd (signoff's figure) | 6.46% | | | |
| sky130_fd_sc_hdll__clkinv_4 | 4.14% | 0.92% (1.21 ps) | tt_025C_1v80/slew/A-Y/rise/between | 11 x 13 |
| sky130_fd_sc_hdll__nand3_2 | 5.01% | 1.01% (1.34 ps) | tt_025C_1v80/slew/A-Y@(B&C)/fall/between | 11 x 13 |
| sky130_fd_sc_hdll__a21oi_1 | 5.92% | 1.23% (1.05 ps) | tt_025C_1v80/delay/B1-Y@(!A1&A2)/fall/between | 11 x 13 |
| sky130_fd_sc_hdll__mux2_1 | 7.80% | 1.24% (1.35 ps) | tt_025C_1v80/slew/A1-X@(!A0&S)/fall/between | 9 x 10 |
| sky130_fd_sc_hdll__xor2_1 | 9.48% | 0.93% (4.49 ps) | tt_025C_1v80/delay/B-X@(A)/fall/between | 10 x 13 |
| sky130_fd_sc_hdll (signoff's figure) | 6.44% | | | |

## Sigma

The written sigma tables come from the sensitivity route on every point of each cell's sigma index. Each entry is the root of the sum of the devices' squared terms, each device moved by its own threshold sigma. The Monte Carlo route (200 samples, section tt_mm, the sample standard deviation with n - 1) runs beside it on the 3 x 3 subgrid as a cross-check. The table gives both at the centre (index 4, 4) and the far corner (index 7, 7) of the kit's grid, in ps, with the nominal value there, for the side state whose delay is written.

| cell | arc | table | centre: nominal | centre: sensitivity | centre: Monte Carlo | far: nominal | far: sensitivity | far: Monte Carlo |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_4 | A to Y | cell_rise | 91.59 | 0.622 | 0.592 | 1675.5 | 11.80 | 11.12 |
| sky130_fd_sc_hd__clkinv_4 | A to Y | cell_fall | 82.39 | 3.593 | 3.749 | 1591.2 | 58.21 | 60.16 |
| sky130_fd_sc_hd__clkinv_4 | A to Y | rise_transition | 54.53 | 0.154 | 0.134 | 1396.9 | 11.13 | 10.58 |
| sky130_fd_sc_hd__clkinv_4 | A to Y | fall_transition | 54.87 | 0.267 | 0.318 | 1372.1 | 42.55 | 43.44 |
| sky130_fd_sc_hd__nand3_2 | A to Y | cell_rise | 120.33 | 1.360 | 1.366 | 1682.8 | 20.53 | 20.56 |
| sky130_fd_sc_hd__nand3_2 | A to Y | cell_fall | 105.72 | 2.844 | 2.851 | 1514.2 | 40.21 | 40.42 |
| sky130_fd_sc_hd__nand3_2 | A to Y | rise_transition | 84.21 | 0.988 | 0.996 | 1403.2 | 19.59 | 19.74 |
| sky130_fd_sc_hd__nand3_2 | A to Y | fall_transition | 87.70 | 1.109 | 1.176 | 1399.7 | 23.39 | 24.65 |
| sky130_fd_sc_hd__nand3_2 | B to Y | cell_rise | 132.37 | 1.585 | 1.579 | 1695.3 | 20.74 | 20.56 |
| sky130_fd_sc_hd__nand3_2 | B to Y | cell_fall | 114.06 | 3.036 | 3.311 | 1472.8 | 39.73 | 43.29 |
| sky130_fd_sc_hd__nand3_2 | B to Y | rise_transition | 91.98 | 1.246 | 1.250 | 1412.5 | 19.84 | 19.68 |
| sky130_fd_sc_hd__nand3_2 | B to Y | fall_transition | 85.52 | 1.386 | 1.422 | 1382.0 | 26.57 | 27.42 |
| sky130_fd_sc_hd__nand3_2 | C to Y | cell_rise | 140.47 | 1.770 | 1.664 | 1705.2 | 20.91 | 19.62 |
| sky130_fd_sc_hd__nand3_2 | C to Y | cell_fall | 113.21 | 3.194 | 3.184 | 1372.0 | 40.28 | 40.19 |
| sky130_fd_sc_hd__nand3_2 | C to Y | rise_transition | 99.19 | 1.454 | 1.374 | 1420.1 | 20.03 | 18.81 |
| sky130_fd_sc_hd__nand3_2 | C to Y | fall_transition | 84.25 | 1.503 | 1.590 | 1379.2 | 27.76 | 29.06 |
| sky130_fd_sc_hd__a21oi_1 | A1 to Y | cell_rise | 206.97 | 3.114 | 3.108 | 1769.5 | 28.04 | 28.13 |
| sky130_fd_sc_hd__a21oi_1 | A1 to Y | cell_fall | 102.59 | 4.055 | 4.283 | 930.9 | 47.22 | 49.51 |
| sky130_fd_sc_hd__a21oi_1 | A1 to Y | rise_transition | 168.60 | 2.666 | 2.615 | 1592.5 | 25.56 | 24.88 |
| sky130_fd_sc_hd__a21oi_1 | A1 to Y | fall_transition | 72.53 | 1.309 | 1.334 | 744.9 | 6.90 | 6.85 |
| sky130_fd_sc_hd__a21oi_1 | A2 to Y | cell_rise | 226.51 | 3.484 | 3.509 | 1789.8 | 28.39 | 28.46 |
| sky130_fd_sc_hd__a21oi_1 | A2 to Y | cell_fall | 100.68 | 4.359 | 4.161 | 851.9 | 48.47 | 46.43 |
| sky130_fd_sc_hd__a21oi_1 | A2 to Y | rise_transition | 185.25 | 3.059 | 3.087 | 1609.4 | 25.97 | 25.61 |
| sky130_fd_sc_hd__a21oi_1 | A2 to Y | fall_transition | 69.77 | 1.866 | 1.974 | 676.4 | 11.60 | 12.47 |
| sky130_fd_sc_hd__a21oi_1 | B1 to Y | cell_rise | 201.56 | 3.350 | 3.285 | 1823.2 | 28.45 | 27.82 |
| sky130_fd_sc_hd__a21oi_1 | B1 to Y | cell_fall | 72.18 | 3.949 | 3.807 | 720.8 | 47.21 | 45.43 |
| sky130_fd_sc_hd__a21oi_1 | B1 to Y | rise_transition | 185.13 | 3.077 | 3.104 | 1610.6 | 25.11 | 24.83 |
| sky130_fd_sc_hd__a21oi_1 | B1 to Y | fall_transition | 54.86 | 0.281 | 0.318 | 584.8 | 2.77 | 2.71 |
| sky130_fd_sc_hd__mux2_1 | A0 to X | cell_rise | 209.35 | 8.318 | 8.506 | 1574.8 | 81.80 | 82.89 |
| sky130_fd_sc_hd__mux2_1 | A0 to X | cell_fall | 366.02 | 10.489 | 10.567 | 1469.4 | 39.42 | 40.18 |
| sky130_fd_sc_hd__mux2_1 | A0 to X | rise_transition | 118.33 | 2.412 | 2.452 | 1833.4 | 40.92 | 41.09 |
| sky130_fd_sc_hd__mux2_1 | A0 to X | fall_transition | 90.32 | 1.851 | 1.892 | 753.7 | 31.28 | 32.19 |
| sky130_fd_sc_hd__mux2_1 | A1 to X | cell_rise | 211.56 | 8.398 | 8.594 | 1578.0 | 81.90 | 81.69 |
| sky130_fd_sc_hd__mux2_1 | A1 to X | cell_fall | 372.98 | 10.654 | 11.910 | 1476.4 | 39.43 | 42.21 |
| sky130_fd_sc_hd__mux2_1 | A1 to X | rise_transition | 118.34 | 2.413 | 2.359 | 1833.7 | 40.91 | 41.07 |
| sky130_fd_sc_hd__mux2_1 | A1 to X | fall_transition | 90.37 | 1.849 | 1.977 | 754.1 | 31.26 | 32.14 |
| sky130_fd_sc_hd__mux2_1 | S to X | cell_rise | 209.79 | 8.974 | 9.047 | 1570.4 | 84.55 | 79.20 |
| sky130_fd_sc_hd__mux2_1 | S to X | cell_fall | 391.89 | 10.767 | 11.000 | 1415.9 | 39.60 | 40.38 |
| sky130_fd_sc_hd__mux2_1 | S to X | rise_transition | 116.91 | 2.441 | 2.405 | 1833.6 | 40.92 | 41.12 |
| sky130_fd_sc_hd__mux2_1 | S to X | fall_transition | 90.31 | 1.851 | 1.893 | 754.7 | 31.31 | 32.20 |
| sky130_fd_sc_hd__mux2_1 | S to X | cell_rise | 297.93 | 7.507 | 7.995 | 1894.1 | 42.04 | 43.83 |
| sky130_fd_sc_hd__mux2_1 | S to X | cell_fall | 382.28 | 12.641 | 13.385 | 992.3 | 77.80 | 79.24 |
| sky130_fd_sc_hd__mux2_1 | S to X | rise_transition | 116.97 | 2.441 | 2.470 | 1832.0 | 40.94 | 41.14 |
| sky130_fd_sc_hd__mux2_1 | S to X | fall_transition | 90.37 | 1.849 | 1.978 | 746.4 | 31.52 | 32.44 |
| sky130_fd_sc_hd__xor2_1 | A to X | cell_rise | 213.24 | 4.885 | 5.004 | 1358.0 | 47.85 | 49.32 |
| sky130_fd_sc_hd__xor2_1 | A to X | cell_fall | 209.90 | 4.257 | 4.494 | 827.5 | 21.82 | 23.17 |
| sky130_fd_sc_hd__xor2_1 | A to X | rise_transition | 181.65 | 2.885 | 2.981 | 1650.5 | 27.97 | 28.76 |
| sky130_fd_sc_hd__xor2_1 | A to X | fall_transition | 54.32 | 1.465 | 1.539 | 349.0 | 13.77 | 14.35 |
| sky130_fd_sc_hd__xor2_1 | A to X | cell_rise | 236.25 | 3.654 | 3.698 | 1838.9 | 29.23 | 29.97 |
| sky130_fd_sc_hd__xor2_1 | A to X | cell_fall | 103.53 | 4.375 | 4.600 | 871.9 | 48.63 | 50.37 |
| sky130_fd_sc_hd__xor2_1 | A to X | rise_transition | 198.02 | 3.263 | 3.229 | 1675.2 | 27.23 | 26.76 |
| sky130_fd_sc_hd__xor2_1 | A to X | fall_transition | 73.80 | 2.038 | 2.121 | 695.1 | 12.34 | 12.79 |
| sky130_fd_sc_hd__xor2_1 | B to X | cell_rise | 217.89 | 5.479 | 5.561 | 1330.1 | 47.55 | 48.72 |
| sky130_fd_sc_hd__xor2_1 | B to X | cell_fall | 196.12 | 4.151 | 4.369 | 831.1 | 22.12 | 23.51 |
| sky130_fd_sc_hd__xor2_1 | B to X | rise_transition | 197.99 | 3.267 | 3.233 | 1660.1 | 28.26 | 27.85 |
| sky130_fd_sc_hd__xor2_1 | B to X | fall_transition | 54.60 | 1.460 | 1.539 | 349.1 | 13.96 | 14.54 |
| sky130_fd_sc_hd__xor2_1 | B to X | cell_rise | 217.11 | 3.283 | 3.417 | 1819.0 | 28.88 | 29.87 |
| sky130_fd_sc_hd__xor2_1 | B to X | cell_fall | 105.12 | 4.107 | 4.218 | 952.1 | 47.30 | 47.89 |
| sky130_fd_sc_hd__xor2_1 | B to X | rise_transition | 181.70 | 2.880 | 2.975 | 1658.5 | 26.84 | 27.55 |
| sky130_fd_sc_hd__xor2_1 | B to X | fall_transition | 76.38 | 1.487 | 1.593 | 761.6 | 7.40 | 8.11 |
| sky130_fd_sc_hdll__clkinv_4 | A to Y | cell_rise | 80.96 | 0.473 | 0.496 | 1308.2 | 9.10 | 9.31 |
| sky130_fd_sc_hdll__clkinv_4 | A to Y | cell_fall | 69.13 | 2.747 | 2.724 | 1144.2 | 41.74 | 41.40 |
| sky130_fd_sc_hdll__clkinv_4 | A to Y | rise_transition | 59.89 | 0.277 | 0.280 | 1377.6 | 11.46 | 11.75 |
| sky130_fd_sc_hdll__clkinv_4 | A to Y | fall_transition | 58.07 | 0.647 | 0.644 | 1289.2 | 38.12 | 37.75 |
| sky130_fd_sc_hdll__nand3_2 | A to Y when (B&C) | cell_rise | 109.78 | 1.311 | 1.392 | 1367.5 | 16.77 | 17.89 |
| sky130_fd_sc_hdll__nand3_2 | A to Y when (B&C) | cell_fall | 90.74 | 2.454 | 2.527 | 1136.9 | 30.24 | 31.15 |
| sky130_fd_sc_hdll__nand3_2 | A to Y when (B&C) | rise_transition | 104.84 | 1.519 | 1.617 | 1479.7 | 22.01 | 23.41 |
| sky130_fd_sc_hdll__nand3_2 | A to Y when (B&C) | fall_transition | 102.39 | 1.565 | 1.668 | 1398.6 | 23.38 | 24.70 |
| sky130_fd_sc_hdll__nand3_2 | B to Y when (A&C) | cell_rise | 123.48 | 1.574 | 1.555 | 1381.6 | 17.03 | 16.96 |
| sky130_fd_sc_hdll__nand3_2 | B to Y when (A&C) | cell_fall | 100.97 | 2.528 | 2.581 | 1109.8 | 29.89 | 30.40 |
| sky130_fd_sc_hdll__nand3_2 | B to Y when (A&C) | rise_transition | 118.55 | 1.888 | 1.855 | 1494.0 | 22.37 | 22.29 |
| sky130_fd_sc_hdll__nand3_2 | B to Y when (A&C) | fall_transition | 101.58 | 1.783 | 1.875 | 1381.1 | 26.57 | 27.81 |
| sky130_fd_sc_hdll__nand3_2 | C to Y when (A&B) | cell_rise | 132.29 | 1.782 | 1.778 | 1392.5 | 17.23 | 16.83 |
| sky130_fd_sc_hdll__nand3_2 | C to Y when (A&B) | cell_fall | 102.01 | 2.647 | 2.726 | 1036.5 | 30.34 | 31.28 |
| sky130_fd_sc_hdll__nand3_2 | C to Y when (A&B) | rise_transition | 130.40 | 2.132 | 2.183 | 1505.9 | 22.69 | 22.23 |
| sky130_fd_sc_hdll__nand3_2 | C to Y when (A&B) | fall_transition | 100.82 | 1.875 | 1.969 | 1378.0 | 27.71 | 28.94 |
| sky130_fd_sc_hdll__a21oi_1 | A1 to Y when (A2&!B1) | cell_rise | 201.18 | 2.941 | 3.133 | 1373.8 | 20.79 | 22.38 |
| sky130_fd_sc_hdll__a21oi_1 | A1 to Y when (A2&!B1) | cell_fall | 86.54 | 3.409 | 3.209 | 660.7 | 35.36 | 33.22 |
| sky130_fd_sc_hdll__a21oi_1 | A1 to Y when (A2&!B1) | rise_transition | 216.33 | 3.304 | 3.483 | 1571.7 | 25.18 | 26.17 |
| sky130_fd_sc_hdll__a21oi_1 | A1 to Y when (A2&!B1) | fall_transition | 81.47 | 1.893 | 1.777 | 699.8 | 6.15 | 5.60 |
| sky130_fd_sc_hdll__a21oi_1 | A2 to Y when (A1&!B1) | cell_rise | 223.22 | 3.370 | 3.366 | 1397.0 | 21.19 | 21.30 |
| sky130_fd_sc_hdll__a21oi_1 | A2 to Y when (A1&!B1) | cell_fall | 86.56 | 3.505 | 3.196 | 606.1 | 36.17 | 33.20 |
| sky130_fd_sc_hdll__a21oi_1 | A2 to Y when (A1&!B1) | rise_transition | 241.31 | 3.911 | 3.810 | 1597.2 | 25.79 | 25.53 |
| sky130_fd_sc_hdll__a21oi_1 | A2 to Y when (A1&!B1) | fall_transition | 80.16 | 2.390 | 2.243 | 626.9 | 9.77 | 9.37 |
| sky130_fd_sc_hdll__a21oi_1 | B1 to Y when (!A1&!A2) | cell_rise | 138.04 | 2.284 | 2.251 | 1181.6 | 17.55 | 17.13 |
| sky130_fd_sc_hdll__a21oi_1 | B1 to Y when (!A1&!A2) | cell_fall | 59.20 | 2.996 | 3.056 | 505.5 | 35.30 | 36.01 |
| sky130_fd_sc_hdll__a21oi_1 | B1 to Y when (!A1&!A2) | rise_transition | 157.14 | 2.604 | 2.602 | 1180.2 | 17.04 | 17.08 |
| sky130_fd_sc_hdll__a21oi_1 | B1 to Y when (!A1&!A2) | fall_transition | 52.03 | 0.172 | 0.203 | 547.7 | 2.50 | 2.58 |
| sky130_fd_sc_hdll__a21oi_1 | B1 to Y when (!A1&A2) | cell_rise | 168.62 | 2.820 | 2.876 | 1396.1 | 21.29 | 21.49 |
| sky130_fd_sc_hdll__a21oi_1 | B1 to Y when (!A1&A2) | cell_fall | 59.53 | 2.995 | 3.055 | 506.0 | 35.31 | 36.03 |
| sky130_fd_sc_hdll__a21oi_1 | B1 to Y when (!A1&A2) | rise_transition | 216.17 | 3.320 | 3.498 | 1570.4 | 24.64 | 25.78 |
| sky130_fd_sc_hdll__a21oi_1 | B1 to Y when (!A1&A2) | fall_transition | 51.67 | 0.174 | 0.208 | 547.0 | 2.48 | 2.55 |
| sky130_fd_sc_hdll__a21oi_1 | B1 to Y when (A1&!A2) | cell_rise | 194.45 | 3.329 | 3.277 | 1422.1 | 21.78 | 21.33 |
| sky130_fd_sc_hdll__a21oi_1 | B1 to Y when (A1&!A2) | cell_fall | 59.79 | 2.997 | 3.061 | 506.9 | 35.32 | 36.07 |
| sky130_fd_sc_hdll__a21oi_1 | B1 to Y when (A1&!A2) | rise_transition | 241.27 | 3.915 | 3.815 | 1595.5 | 25.38 | 25.21 |
| sky130_fd_sc_hdll__a21oi_1 | B1 to Y when (A1&!A2) | fall_transition | 58.11 | 0.448 | 0.500 | 556.1 | 2.54 | 2.63 |
| sky130_fd_sc_hdll__mux2_1 | A0 to X when (!A1&!S) | cell_rise | 201.79 | 7.803 | 7.615 | 1257.5 | 63.62 | 61.14 |
| sky130_fd_sc_hdll__mux2_1 | A0 to X when (!A1&!S) | cell_fall | 349.10 | 11.154 | 11.883 | 1226.2 | 30.02 | 32.32 |
| sky130_fd_sc_hdll__mux2_1 | A0 to X when (!A1&!S) | rise_transition | 143.96 | 2.944 | 2.943 | 1798.7 | 39.96 | 40.69 |
| sky130_fd_sc_hdll__mux2_1 | A0 to X when (!A1&!S) | fall_transition | 126.98 | 3.881 | 4.225 | 721.8 | 27.17 | 29.82 |
| sky130_fd_sc_hdll__mux2_1 | A0 to X when (A1&!S) | cell_rise | 203.70 | 7.813 | 7.609 | 1260.6 | 63.57 | 61.05 |
| sky130_fd_sc_hdll__mux2_1 | A0 to X when (A1&!S) | cell_fall | 385.57 | 11.444 | 12.023 | 1248.4 | 29.18 | 31.32 |
| sky130_fd_sc_hdll__mux2_1 | A0 to X when (A1&!S) | rise_transition | 145.99 | 2.923 | 2.904 | 1798.3 | 39.94 | 40.68 |
| sky130_fd_sc_hdll__mux2_1 | A0 to X when (A1&!S) | fall_transition | 118.28 | 2.206 | 2.405 | 708.4 | 28.03 | 30.72 |
| sky130_fd_sc_hdll__mux2_1 | A1 to X when (!A0&S) | cell_rise | 204.53 | 7.981 | 7.584 | 1261.9 | 63.74 | 62.93 |
| sky130_fd_sc_hdll__mux2_1 | A1 to X when (!A0&S) | cell_fall | 356.88 | 11.327 | 11.232 | 1235.3 | 30.13 | 30.90 |
| sky130_fd_sc_hdll__mux2_1 | A1 to X when (!A0&S) | rise_transition | 143.84 | 2.944 | 2.949 | 1799.2 | 39.94 | 40.68 |
| sky130_fd_sc_hdll__mux2_1 | A1 to X when (!A0&S) | fall_transition | 127.37 | 4.090 | 4.259 | 723.2 | 27.08 | 29.68 |
| sky130_fd_sc_hdll__mux2_1 | A1 to X when (A0&S) | cell_rise | 208.94 | 8.112 | 7.662 | 1271.2 | 63.79 | 62.89 |
| sky130_fd_sc_hdll__mux2_1 | A1 to X when (A0&S) | cell_fall | 404.94 | 12.008 | 11.732 | 1268.6 | 29.33 | 30.04 |
| sky130_fd_sc_hdll__mux2_1 | A1 to X when (A0&S) | rise_transition | 146.69 | 2.918 | 2.886 | 1798.8 | 39.95 | 40.67 |
| sky130_fd_sc_hdll__mux2_1 | A1 to X when (A0&S) | fall_transition | 119.18 | 2.214 | 2.290 | 708.7 | 28.06 | 30.72 |
| sky130_fd_sc_hdll__mux2_1 | S to X when (!A0&A1) | cell_rise | 206.37 | 8.314 | 7.313 | 1253.8 | 65.52 | 59.88 |
| sky130_fd_sc_hdll__mux2_1 | S to X when (!A0&A1) | cell_fall | 417.72 | 11.766 | 12.316 | 1206.7 | 29.92 | 32.76 |
| sky130_fd_sc_hdll__mux2_1 | S to X when (!A0&A1) | rise_transition | 143.84 | 2.944 | 2.949 | 1798.8 | 39.96 | 40.68 |
| sky130_fd_sc_hdll__mux2_1 | S to X when (!A0&A1) | fall_transition | 118.27 | 2.210 | 2.406 | 709.5 | 27.99 | 30.64 |
| sky130_fd_sc_hdll__mux2_1 | S to X when (A0&!A1) | cell_rise | 296.25 | 8.009 | 8.330 | 1545.3 | 32.06 | 32.00 |
| sky130_fd_sc_hdll__mux2_1 | S to X when (A0&!A1) | cell_fall | 416.74 | 12.964 | 12.655 | 882.9 | 60.93 | 58.21 |
| sky130_fd_sc_hdll__mux2_1 | S to X when (A0&!A1) | rise_transition | 144.08 | 2.938 | 2.937 | 1797.0 | 40.02 | 40.72 |
| sky130_fd_sc_hdll__mux2_1 | S to X when (A0&!A1) | fall_transition | 119.19 | 2.216 | 2.290 | 702.8 | 28.34 | 30.96 |
| sky130_fd_sc_hdll__xor2_1 | A to X when (!B) | cell_rise | 211.12 | 4.247 | 4.708 | 1064.6 | 37.26 | 40.51 |
| sky130_fd_sc_hdll__xor2_1 | A to X when (!B) | cell_fall | 218.44 | 4.479 | 4.567 | 725.1 | 16.23 | 16.17 |
| sky130_fd_sc_hdll__xor2_1 | A to X when (!B) | rise_transition | 237.87 | 3.656 | 3.983 | 1607.4 | 26.80 | 29.18 |
| sky130_fd_sc_hdll__xor2_1 | A to X when (!B) | fall_transition | 70.17 | 1.756 | 1.849 | 319.1 | 11.65 | 12.30 |
| sky130_fd_sc_hdll__xor2_1 | A to X when (B) | cell_rise | 236.81 | 3.612 | 3.778 | 1420.7 | 21.60 | 22.60 |
| sky130_fd_sc_hdll__xor2_1 | A to X when (B) | cell_fall | 90.09 | 3.608 | 3.564 | 614.6 | 36.23 | 35.05 |
| sky130_fd_sc_hdll__xor2_1 | A to X when (B) | rise_transition | 263.13 | 4.263 | 4.510 | 1638.3 | 26.55 | 27.43 |
| sky130_fd_sc_hdll__xor2_1 | A to X when (B) | fall_transition | 86.44 | 2.645 | 2.788 | 637.2 | 10.15 | 10.80 |
| sky130_fd_sc_hdll__xor2_1 | B to X when (!A) | cell_rise | 220.45 | 4.943 | 5.206 | 1041.7 | 37.37 | 38.41 |
| sky130_fd_sc_hdll__xor2_1 | B to X when (!A) | cell_fall | 200.33 | 4.449 | 4.515 | 736.9 | 15.93 | 15.80 |
| sky130_fd_sc_hdll__xor2_1 | B to X when (!A) | rise_transition | 263.12 | 4.264 | 4.511 | 1623.3 | 27.31 | 28.26 |
| sky130_fd_sc_hdll__xor2_1 | B to X when (!A) | fall_transition | 70.52 | 1.753 | 1.848 | 319.5 | 11.73 | 12.44 |
| sky130_fd_sc_hdll__xor2_1 | B to X when (A) | cell_rise | 214.49 | 3.164 | 3.423 | 1397.4 | 21.19 | 22.61 |
| sky130_fd_sc_hdll__xor2_1 | B to X when (A) | cell_fall | 89.59 | 3.546 | 3.738 | 669.5 | 35.38 | 37.09 |
| sky130_fd_sc_hdll__xor2_1 | B to X when (A) | rise_transition | 237.88 | 3.658 | 3.981 | 1612.6 | 25.95 | 28.23 |
| sky130_fd_sc_hdll__xor2_1 | B to X when (A) | fall_transition | 87.59 | 2.179 | 2.277 | 709.3 | 6.29 | 6.21 |

## Off the sigma grid

Run offgrid-main-20261221-2135 ran 1000 Monte Carlo samples (seed 90059), drawn again for every cell but the 9 whose committed samples of run offgrid-main-20261221-1419 it kept, at two points of every built cell, one inside the first interval and one inside the last of the kit's grid on both axes, and compared the sigma with the bilinear interpolation of the unfiltered tables. A table misses where the two differ by more than 15% of the entry or 1 ps, whichever is larger. Percentages are of the entry, and positive where the table is high.

| cell | arc | table | input transition | load | table (ps) | Monte Carlo (ps) | off by | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_4 | A-Y | cell_fall | 0.016 | 0.0011 | 0.698 | 0.717 | -2.8% | 1.000 | pass |
| sky130_fd_sc_hd__clkinv_4 | A-Y | cell_rise | 0.016 | 0.0011 | 0.140 | 0.139 | +0.7% | 1.000 | pass |
| sky130_fd_sc_hd__clkinv_4 | A-Y | fall_transition | 0.016 | 0.0011 | 0.309 | 0.390 | -26.2% | 1.000 | pass |
| sky130_fd_sc_hd__clkinv_4 | A-Y | rise_transition | 0.016 | 0.0011 | 0.071 | 0.086 | -19.9% | 1.000 | pass |
| sky130_fd_sc_hd__clkinv_4 | A-Y | cell_fall | 1 | 0.51 | 38.375 | 39.640 | -3.3% | 5.756 | pass |
| sky130_fd_sc_hd__clkinv_4 | A-Y | cell_rise | 1 | 0.51 | 7.764 | 7.941 | -2.3% | 1.165 | pass |
| sky130_fd_sc_hd__clkinv_4 | A-Y | fall_transition | 1 | 0.51 | 27.564 | 28.661 | -4.0% | 4.135 | pass |
| sky130_fd_sc_hd__clkinv_4 | A-Y | rise_transition | 1 | 0.51 | 7.265 | 7.440 | -2.4% | 1.090 | pass |
| sky130_fd_sc_hd__nand3_2 | A-Y | cell_fall | 0.016 | 0.00096 | 0.840 | 0.826 | +1.8% | 1.000 | pass |
| sky130_fd_sc_hd__nand3_2 | A-Y | cell_rise | 0.016 | 0.00096 | 0.437 | 0.435 | +0.4% | 1.000 | pass |
| sky130_fd_sc_hd__nand3_2 | A-Y | fall_transition | 0.016 | 0.00096 | 0.518 | 0.521 | -0.6% | 1.000 | pass |
| sky130_fd_sc_hd__nand3_2 | A-Y | rise_transition | 0.016 | 0.00096 | 0.388 | 0.388 | +0.0% | 1.000 | pass |
| sky130_fd_sc_hd__nand3_2 | A-Y | cell_fall | 1 | 0.18 | 27.612 | 27.146 | +1.7% | 4.142 | pass |
| sky130_fd_sc_hd__nand3_2 | A-Y | cell_rise | 1 | 0.18 | 14.204 | 14.197 | +0.0% | 2.131 | pass |
| sky130_fd_sc_hd__nand3_2 | A-Y | fall_transition | 1 | 0.18 | 16.737 | 16.792 | -0.3% | 2.511 | pass |
| sky130_fd_sc_hd__nand3_2 | A-Y | rise_transition | 1 | 0.18 | 13.864 | 13.873 | -0.1% | 2.080 | pass |
| sky130_fd_sc_hd__nand3_2 | B-Y | cell_fall | 0.016 | 0.00096 | 0.891 | 0.885 | +0.7% | 1.000 | pass |
| sky130_fd_sc_hd__nand3_2 | B-Y | cell_rise | 0.016 | 0.00096 | 0.684 | 0.691 | -1.0% | 1.000 | pass |
| sky130_fd_sc_hd__nand3_2 | B-Y | fall_transition | 0.016 | 0.00096 | 0.501 | 0.510 | -1.8% | 1.000 | pass |
| sky130_fd_sc_hd__nand3_2 | B-Y | rise_transition | 0.016 | 0.00096 | 0.599 | 0.601 | -0.2% | 1.000 | pass |
| sky130_fd_sc_hd__nand3_2 | B-Y | cell_fall | 1 | 0.18 | 27.193 | 27.420 | -0.8% | 4.079 | pass |
| sky130_fd_sc_hd__nand3_2 | B-Y | cell_rise | 1 | 0.18 | 14.418 | 14.704 | -2.0% | 2.163 | pass |
| sky130_fd_sc_hd__nand3_2 | B-Y | fall_transition | 1 | 0.18 | 18.732 | 18.710 | +0.1% | 2.810 | pass |
| sky130_fd_sc_hd__nand3_2 | B-Y | rise_transition | 1 | 0.18 | 14.099 | 14.404 | -2.2% | 2.115 | pass |
| sky130_fd_sc_hd__nand3_2 | C-Y | cell_fall | 0.016 | 0.00096 | 0.912 | 0.914 | -0.2% | 1.000 | pass |
| sky130_fd_sc_hd__nand3_2 | C-Y | cell_rise | 0.016 | 0.00096 | 0.882 | 0.926 | -5.0% | 1.000 | pass |
| sky130_fd_sc_hd__nand3_2 | C-Y | fall_transition | 0.016 | 0.00096 | 0.501 | 0.510 | -1.8% | 1.000 | pass |
| sky130_fd_sc_hd__nand3_2 | C-Y | rise_transition | 0.016 | 0.00096 | 0.771 | 0.807 | -4.6% | 1.000 | pass |
| sky130_fd_sc_hd__nand3_2 | C-Y | cell_fall | 1 | 0.18 | 27.582 | 28.082 | -1.8% | 4.137 | pass |
| sky130_fd_sc_hd__nand3_2 | C-Y | cell_rise | 1 | 0.18 | 14.593 | 15.256 | -4.5% | 2.189 | pass |
| sky130_fd_sc_hd__nand3_2 | C-Y | fall_transition | 1 | 0.18 | 19.452 | 19.366 | +0.4% | 2.918 | pass |
| sky130_fd_sc_hd__nand3_2 | C-Y | rise_transition | 1 | 0.18 | 14.295 | 15.010 | -5.0% | 2.144 | pass |
| sky130_fd_sc_hd__a21oi_1 | A1-Y | cell_fall | 0.016 | 0.00083 | 1.483 | 1.506 | -1.5% | 1.000 | pass |
| sky130_fd_sc_hd__a21oi_1 | A1-Y | cell_rise | 0.016 | 0.00083 | 1.247 | 1.274 | -2.1% | 1.000 | pass |
| sky130_fd_sc_hd__a21oi_1 | A1-Y | fall_transition | 0.016 | 0.00083 | 0.956 | 0.956 | -0.1% | 1.000 | pass |
| sky130_fd_sc_hd__a21oi_1 | A1-Y | rise_transition | 0.016 | 0.00083 | 0.821 | 0.839 | -2.2% | 1.000 | pass |
| sky130_fd_sc_hd__a21oi_1 | A1-Y | cell_fall | 1 | 0.053 | 31.664 | 32.480 | -2.6% | 4.750 | pass |
| sky130_fd_sc_hd__a21oi_1 | A1-Y | cell_rise | 1 | 0.053 | 19.953 | 20.453 | -2.5% | 2.993 | pass |
| sky130_fd_sc_hd__a21oi_1 | A1-Y | fall_transition | 1 | 0.053 | 5.522 | 5.456 | +1.2% | 1.000 | pass |
| sky130_fd_sc_hd__a21oi_1 | A1-Y | rise_transition | 1 | 0.053 | 18.647 | 18.834 | -1.0% | 2.797 | pass |
| sky130_fd_sc_hd__a21oi_1 | A2-Y | cell_fall | 0.016 | 0.00083 | 1.431 | 1.424 | +0.5% | 1.000 | pass |
| sky130_fd_sc_hd__a21oi_1 | A2-Y | cell_rise | 0.016 | 0.00083 | 1.632 | 1.616 | +1.0% | 1.000 | pass |
| sky130_fd_sc_hd__a21oi_1 | A2-Y | fall_transition | 0.016 | 0.00083 | 0.952 | 0.954 | -0.3% | 1.000 | pass |
| sky130_fd_sc_hd__a21oi_1 | A2-Y | rise_transition | 0.016 | 0.00083 | 1.305 | 1.294 | +0.8% | 1.000 | pass |
| sky130_fd_sc_hd__a21oi_1 | A2-Y | cell_fall | 1 | 0.053 | 32.660 | 32.573 | +0.3% | 4.899 | pass |
| sky130_fd_sc_hd__a21oi_1 | A2-Y | cell_rise | 1 | 0.053 | 20.305 | 20.191 | +0.6% | 3.046 | pass |
| sky130_fd_sc_hd__a21oi_1 | A2-Y | fall_transition | 1 | 0.053 | 8.999 | 9.228 | -2.5% | 1.350 | pass |
| sky130_fd_sc_hd__a21oi_1 | A2-Y | rise_transition | 1 | 0.053 | 19.043 | 19.078 | -0.2% | 2.856 | pass |
| sky130_fd_sc_hd__a21oi_1 | B1-Y | cell_fall | 0.016 | 0.00083 | 0.733 | 0.747 | -1.8% | 1.000 | pass |
| sky130_fd_sc_hd__a21oi_1 | B1-Y | cell_rise | 0.016 | 0.00083 | 1.499 | 1.504 | -0.4% | 1.000 | pass |
| sky130_fd_sc_hd__a21oi_1 | B1-Y | fall_transition | 0.016 | 0.00083 | 0.789 | 0.857 | -8.5% | 1.000 | pass |
| sky130_fd_sc_hd__a21oi_1 | B1-Y | rise_transition | 0.016 | 0.00083 | 1.308 | 1.298 | +0.8% | 1.000 | pass |
| sky130_fd_sc_hd__a21oi_1 | B1-Y | cell_fall | 1 | 0.053 | 31.601 | 32.046 | -1.4% | 4.740 | pass |
| sky130_fd_sc_hd__a21oi_1 | B1-Y | cell_rise | 1 | 0.053 | 20.331 | 20.436 | -0.5% | 3.050 | pass |
| sky130_fd_sc_hd__a21oi_1 | B1-Y | fall_transition | 1 | 0.053 | 1.905 | 1.943 | -2.0% | 1.000 | pass |
| sky130_fd_sc_hd__a21oi_1 | B1-Y | rise_transition | 1 | 0.053 | 18.686 | 18.705 | -0.1% | 2.803 | pass |
| sky130_fd_sc_hd__mux2_1 | A0-X | cell_fall | 0.016 | 0.00091 | 9.001 | 9.082 | -0.9% | 1.350 | pass |
| sky130_fd_sc_hd__mux2_1 | A0-X | cell_rise | 0.016 | 0.00091 | 4.907 | 4.979 | -1.5% | 1.000 | pass |
| sky130_fd_sc_hd__mux2_1 | A0-X | fall_transition | 0.016 | 0.00091 | 1.123 | 1.068 | +4.9% | 1.000 | pass |
| sky130_fd_sc_hd__mux2_1 | A0-X | rise_transition | 0.016 | 0.00091 | 0.722 | 0.735 | -1.9% | 1.000 | pass |
| sky130_fd_sc_hd__mux2_1 | A0-X | cell_fall | 1 | 0.12 | 28.648 | 28.730 | -0.3% | 4.297 | pass |
| sky130_fd_sc_hd__mux2_1 | A0-X | cell_rise | 1 | 0.12 | 57.031 | 56.221 | +1.4% | 8.555 | pass |
| sky130_fd_sc_hd__mux2_1 | A0-X | fall_transition | 1 | 0.12 | 21.396 | 22.297 | -4.2% | 3.209 | pass |
| sky130_fd_sc_hd__mux2_1 | A0-X | rise_transition | 1 | 0.12 | 28.459 | 27.716 | +2.6% | 4.269 | pass |
| sky130_fd_sc_hd__mux2_1 | A1-X | cell_fall | 0.016 | 0.00091 | 9.202 | 9.549 | -3.8% | 1.380 | pass |
| sky130_fd_sc_hd__mux2_1 | A1-X | cell_rise | 0.016 | 0.00091 | 5.081 | 5.183 | -2.0% | 1.000 | pass |
| sky130_fd_sc_hd__mux2_1 | A1-X | fall_transition | 0.016 | 0.00091 | 1.130 | 1.117 | +1.1% | 1.000 | pass |
| sky130_fd_sc_hd__mux2_1 | A1-X | rise_transition | 0.016 | 0.00091 | 0.720 | 0.717 | +0.5% | 1.000 | pass |
| sky130_fd_sc_hd__mux2_1 | A1-X | cell_fall | 1 | 0.12 | 28.677 | 29.330 | -2.3% | 4.302 | pass |
| sky130_fd_sc_hd__mux2_1 | A1-X | cell_rise | 1 | 0.12 | 57.136 | 55.844 | +2.3% | 8.570 | pass |
| sky130_fd_sc_hd__mux2_1 | A1-X | fall_transition | 1 | 0.12 | 21.389 | 22.312 | -4.3% | 3.208 | pass |
| sky130_fd_sc_hd__mux2_1 | A1-X | rise_transition | 1 | 0.12 | 28.455 | 27.707 | +2.6% | 4.268 | pass |
| sky130_fd_sc_hd__mux2_1 | S-X[negative_unate] | cell_fall | 0.016 | 0.00091 | 9.212 | 9.509 | -3.2% | 1.382 | pass |
| sky130_fd_sc_hd__mux2_1 | S-X[negative_unate] | cell_rise | 0.016 | 0.00091 | 6.627 | 6.726 | -1.5% | 1.000 | pass |
| sky130_fd_sc_hd__mux2_1 | S-X[negative_unate] | fall_transition | 0.016 | 0.00091 | 1.129 | 1.117 | +1.0% | 1.000 | pass |
| sky130_fd_sc_hd__mux2_1 | S-X[negative_unate] | rise_transition | 0.016 | 0.00091 | 0.700 | 0.712 | -1.7% | 1.000 | pass |
| sky130_fd_sc_hd__mux2_1 | S-X[negative_unate] | cell_fall | 1 | 0.12 | 55.224 | 53.536 | +3.1% | 8.284 | pass |
| sky130_fd_sc_hd__mux2_1 | S-X[negative_unate] | cell_rise | 1 | 0.12 | 30.051 | 28.569 | +4.9% | 4.508 | pass |
| sky130_fd_sc_hd__mux2_1 | S-X[negative_unate] | fall_transition | 1 | 0.12 | 21.648 | 22.571 | -4.3% | 3.247 | pass |
| sky130_fd_sc_hd__mux2_1 | S-X[negative_unate] | rise_transition | 1 | 0.12 | 28.481 | 27.755 | +2.5% | 4.272 | pass |
| sky130_fd_sc_hd__mux2_1 | S-X[positive_unate] | cell_fall | 0.016 | 0.00091 | 9.326 | 9.399 | -0.8% | 1.399 | pass |
| sky130_fd_sc_hd__mux2_1 | S-X[positive_unate] | cell_rise | 0.016 | 0.00091 | 5.147 | 5.245 | -1.9% | 1.000 | pass |
| sky130_fd_sc_hd__mux2_1 | S-X[positive_unate] | fall_transition | 0.016 | 0.00091 | 1.123 | 1.068 | +4.9% | 1.000 | pass |
| sky130_fd_sc_hd__mux2_1 | S-X[positive_unate] | rise_transition | 0.016 | 0.00091 | 0.719 | 0.717 | +0.3% | 1.000 | pass |
| sky130_fd_sc_hd__mux2_1 | S-X[positive_unate] | cell_fall | 1 | 0.12 | 29.266 | 28.507 | +2.6% | 4.390 | pass |
| sky130_fd_sc_hd__mux2_1 | S-X[positive_unate] | cell_rise | 1 | 0.12 | 58.860 | 56.812 | +3.5% | 8.829 | pass |
| sky130_fd_sc_hd__mux2_1 | S-X[positive_unate] | fall_transition | 1 | 0.12 | 21.430 | 22.286 | -4.0% | 3.214 | pass |
| sky130_fd_sc_hd__mux2_1 | S-X[positive_unate] | rise_transition | 1 | 0.12 | 28.467 | 27.723 | +2.6% | 4.270 | pass |
| sky130_fd_sc_hd__xor2_1 | A-X[negative_unate] | cell_fall | 0.016 | 0.00083 | 1.513 | 1.565 | -3.4% | 1.000 | pass |
| sky130_fd_sc_hd__xor2_1 | A-X[negative_unate] | cell_rise | 0.016 | 0.00083 | 1.762 | 1.776 | -0.8% | 1.000 | pass |
| sky130_fd_sc_hd__xor2_1 | A-X[negative_unate] | fall_transition | 0.016 | 0.00083 | 1.078 | 1.118 | -3.7% | 1.000 | pass |
| sky130_fd_sc_hd__xor2_1 | A-X[negative_unate] | rise_transition | 0.016 | 0.00083 | 1.452 | 1.481 | -2.1% | 1.000 | pass |
| sky130_fd_sc_hd__xor2_1 | A-X[negative_unate] | cell_fall | 1 | 0.055 | 32.788 | 34.344 | -4.7% | 4.918 | pass |
| sky130_fd_sc_hd__xor2_1 | A-X[negative_unate] | cell_rise | 1 | 0.055 | 20.955 | 21.142 | -0.9% | 3.143 | pass |
| sky130_fd_sc_hd__xor2_1 | A-X[negative_unate] | fall_transition | 1 | 0.055 | 9.639 | 10.004 | -3.8% | 1.446 | pass |
| sky130_fd_sc_hd__xor2_1 | A-X[negative_unate] | rise_transition | 1 | 0.055 | 20.011 | 20.073 | -0.3% | 3.002 | pass |
| sky130_fd_sc_hd__xor2_1 | A-X[positive_unate] | cell_fall | 0.016 | 0.00083 | 3.291 | 3.172 | +3.6% | 1.000 | pass |
| sky130_fd_sc_hd__xor2_1 | A-X[positive_unate] | cell_rise | 0.016 | 0.00083 | 1.895 | 1.968 | -3.8% | 1.000 | pass |
| sky130_fd_sc_hd__xor2_1 | A-X[positive_unate] | fall_transition | 0.016 | 0.00083 | 0.588 | 0.577 | +1.8% | 1.000 | pass |
| sky130_fd_sc_hd__xor2_1 | A-X[positive_unate] | rise_transition | 0.016 | 0.00083 | 0.997 | 0.956 | +4.2% | 1.000 | pass |
| sky130_fd_sc_hd__xor2_1 | A-X[positive_unate] | cell_fall | 1 | 0.055 | 15.727 | 15.299 | +2.7% | 2.359 | pass |
| sky130_fd_sc_hd__xor2_1 | A-X[positive_unate] | cell_rise | 1 | 0.055 | 33.406 | 34.786 | -4.1% | 5.011 | pass |
| sky130_fd_sc_hd__xor2_1 | A-X[positive_unate] | fall_transition | 1 | 0.055 | 9.842 | 9.928 | -0.9% | 1.476 | pass |
| sky130_fd_sc_hd__xor2_1 | A-X[positive_unate] | rise_transition | 1 | 0.055 | 20.179 | 19.501 | +3.4% | 3.027 | pass |
| sky130_fd_sc_hd__xor2_1 | B-X[negative_unate] | cell_fall | 0.016 | 0.00083 | 1.563 | 1.622 | -3.8% | 1.000 | pass |
| sky130_fd_sc_hd__xor2_1 | B-X[negative_unate] | cell_rise | 0.016 | 0.00083 | 1.379 | 1.315 | +4.6% | 1.000 | pass |
| sky130_fd_sc_hd__xor2_1 | B-X[negative_unate] | fall_transition | 0.016 | 0.00083 | 1.084 | 1.119 | -3.2% | 1.000 | pass |
| sky130_fd_sc_hd__xor2_1 | B-X[negative_unate] | rise_transition | 0.016 | 0.00083 | 0.991 | 0.949 | +4.2% | 1.000 | pass |
| sky130_fd_sc_hd__xor2_1 | B-X[negative_unate] | cell_fall | 1 | 0.055 | 31.718 | 33.027 | -4.1% | 4.758 | pass |
| sky130_fd_sc_hd__xor2_1 | B-X[negative_unate] | cell_rise | 1 | 0.055 | 20.605 | 19.638 | +4.7% | 3.091 | pass |
| sky130_fd_sc_hd__xor2_1 | B-X[negative_unate] | fall_transition | 1 | 0.055 | 6.015 | 6.240 | -3.7% | 1.000 | pass |
| sky130_fd_sc_hd__xor2_1 | B-X[negative_unate] | rise_transition | 1 | 0.055 | 19.626 | 18.993 | +3.2% | 2.944 | pass |
| sky130_fd_sc_hd__xor2_1 | B-X[positive_unate] | cell_fall | 0.016 | 0.00083 | 3.280 | 3.170 | +3.3% | 1.000 | pass |
| sky130_fd_sc_hd__xor2_1 | B-X[positive_unate] | cell_rise | 0.016 | 0.00083 | 2.299 | 2.321 | -0.9% | 1.000 | pass |
| sky130_fd_sc_hd__xor2_1 | B-X[positive_unate] | fall_transition | 0.016 | 0.00083 | 0.583 | 0.573 | +1.6% | 1.000 | pass |
| sky130_fd_sc_hd__xor2_1 | B-X[positive_unate] | rise_transition | 0.016 | 0.00083 | 1.456 | 1.486 | -2.0% | 1.000 | pass |
| sky130_fd_sc_hd__xor2_1 | B-X[positive_unate] | cell_fall | 1 | 0.055 | 15.614 | 14.966 | +4.2% | 2.342 | pass |
| sky130_fd_sc_hd__xor2_1 | B-X[positive_unate] | cell_rise | 1 | 0.055 | 33.429 | 34.432 | -3.0% | 5.014 | pass |
| sky130_fd_sc_hd__xor2_1 | B-X[positive_unate] | fall_transition | 1 | 0.055 | 9.950 | 10.062 | -1.1% | 1.492 | pass |
| sky130_fd_sc_hd__xor2_1 | B-X[positive_unate] | rise_transition | 1 | 0.055 | 20.534 | 20.588 | -0.3% | 3.080 | pass |
| sky130_fd_sc_hd__dfrtp_1 | CLK-Q<rising_edge> | cell_fall | 0.016 | 0.0011 | 8.560 | 8.689 | -1.5% | 1.284 | pass |
| sky130_fd_sc_hd__dfrtp_1 | CLK-Q<rising_edge> | cell_rise | 0.016 | 0.0011 | 11.666 | 11.548 | +1.0% | 1.750 | pass |
| sky130_fd_sc_hd__dfrtp_1 | CLK-Q<rising_edge> | fall_transition | 0.016 | 0.0011 | 0.800 | 0.806 | -0.7% | 1.000 | pass |
| sky130_fd_sc_hd__dfrtp_1 | CLK-Q<rising_edge> | rise_transition | 0.016 | 0.0011 | 0.835 | 0.841 | -0.7% | 1.000 | pass |
| sky130_fd_sc_hd__dfrtp_1 | CLK-Q<rising_edge> | cell_fall | 1 | 0.13 | 57.334 | 57.834 | -0.9% | 8.600 | pass |
| sky130_fd_sc_hd__dfrtp_1 | CLK-Q<rising_edge> | cell_rise | 1 | 0.13 | 59.496 | 58.533 | +1.6% | 8.924 | pass |
| sky130_fd_sc_hd__dfrtp_1 | CLK-Q<rising_edge> | fall_transition | 1 | 0.13 | 23.853 | 25.015 | -4.9% | 3.578 | pass |
| sky130_fd_sc_hd__dfrtp_1 | CLK-Q<rising_edge> | rise_transition | 1 | 0.13 | 30.812 | 30.541 | +0.9% | 4.622 | pass |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B-Q<clear> | cell_fall | 0.016 | 0.0011 | 6.637 | 6.745 | -1.6% | 1.000 | pass |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B-Q<clear> | fall_transition | 0.016 | 0.0011 | 1.076 | 1.096 | -1.9% | 1.000 | pass |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B-Q<clear> | cell_fall | 1 | 0.13 | 28.391 | 28.260 | +0.5% | 4.259 | pass |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B-Q<clear> | fall_transition | 1 | 0.13 | 23.456 | 24.286 | -3.5% | 3.518 | pass |
| sky130_fd_sc_hdll__clkinv_4 | A-Y | cell_fall | 0.016 | 0.0011 | 0.703 | 0.713 | -1.3% | 1.000 | pass |
| sky130_fd_sc_hdll__clkinv_4 | A-Y | cell_rise | 0.016 | 0.0011 | 0.162 | 0.159 | +1.6% | 1.000 | pass |
| sky130_fd_sc_hdll__clkinv_4 | A-Y | fall_transition | 0.016 | 0.0011 | 0.516 | 0.526 | -1.9% | 1.000 | pass |
| sky130_fd_sc_hdll__clkinv_4 | A-Y | rise_transition | 0.016 | 0.0011 | 0.117 | 0.120 | -2.3% | 1.000 | pass |
| sky130_fd_sc_hdll__clkinv_4 | A-Y | cell_fall | 1 | 0.36 | 27.826 | 28.341 | -1.9% | 4.174 | pass |
| sky130_fd_sc_hdll__clkinv_4 | A-Y | cell_rise | 1 | 0.36 | 6.061 | 5.867 | +3.2% | 1.000 | pass |
| sky130_fd_sc_hdll__clkinv_4 | A-Y | fall_transition | 1 | 0.36 | 25.293 | 25.895 | -2.4% | 3.794 | pass |
| sky130_fd_sc_hdll__clkinv_4 | A-Y | rise_transition | 1 | 0.36 | 7.596 | 7.357 | +3.2% | 1.139 | pass |
| sky130_fd_sc_hdll__nand3_2 | A-Y@(B&C) | cell_fall | 0.016 | 0.00092 | 0.840 | 0.848 | -0.9% | 1.000 | pass |
| sky130_fd_sc_hdll__nand3_2 | A-Y@(B&C) | cell_rise | 0.016 | 0.00092 | 0.503 | 0.502 | +0.1% | 1.000 | pass |
| sky130_fd_sc_hdll__nand3_2 | A-Y@(B&C) | fall_transition | 0.016 | 0.00092 | 0.694 | 0.704 | -1.5% | 1.000 | pass |
| sky130_fd_sc_hdll__nand3_2 | A-Y@(B&C) | rise_transition | 0.016 | 0.00092 | 0.559 | 0.560 | -0.1% | 1.000 | pass |
| sky130_fd_sc_hdll__nand3_2 | A-Y@(B&C) | cell_fall | 1 | 0.13 | 20.444 | 20.664 | -1.1% | 3.067 | pass |
| sky130_fd_sc_hdll__nand3_2 | A-Y@(B&C) | cell_rise | 1 | 0.13 | 11.379 | 11.386 | -0.1% | 1.707 | pass |
| sky130_fd_sc_hdll__nand3_2 | A-Y@(B&C) | fall_transition | 1 | 0.13 | 16.037 | 16.284 | -1.5% | 2.406 | pass |
| sky130_fd_sc_hdll__nand3_2 | A-Y@(B&C) | rise_transition | 1 | 0.13 | 15.019 | 15.039 | -0.1% | 2.253 | pass |
| sky130_fd_sc_hdll__nand3_2 | B-Y@(A&C) | cell_fall | 0.016 | 0.00092 | 0.899 | 0.907 | -0.9% | 1.000 | pass |
| sky130_fd_sc_hdll__nand3_2 | B-Y@(A&C) | cell_rise | 0.016 | 0.00092 | 0.790 | 0.821 | -3.9% | 1.000 | pass |
| sky130_fd_sc_hdll__nand3_2 | B-Y@(A&C) | fall_transition | 0.016 | 0.00092 | 0.682 | 0.694 | -1.9% | 1.000 | pass |
| sky130_fd_sc_hdll__nand3_2 | B-Y@(A&C) | rise_transition | 0.016 | 0.00092 | 0.875 | 0.922 | -5.4% | 1.000 | pass |
| sky130_fd_sc_hdll__nand3_2 | B-Y@(A&C) | cell_fall | 1 | 0.13 | 20.225 | 20.506 | -1.4% | 3.034 | pass |
| sky130_fd_sc_hdll__nand3_2 | B-Y@(A&C) | cell_rise | 1 | 0.13 | 11.631 | 11.968 | -2.9% | 1.745 | pass |
| sky130_fd_sc_hdll__nand3_2 | B-Y@(A&C) | fall_transition | 1 | 0.13 | 18.082 | 18.383 | -1.7% | 2.712 | pass |
| sky130_fd_sc_hdll__nand3_2 | B-Y@(A&C) | rise_transition | 1 | 0.13 | 15.356 | 15.875 | -3.4% | 2.303 | pass |
| sky130_fd_sc_hdll__nand3_2 | C-Y@(A&B) | cell_fall | 0.016 | 0.00092 | 0.908 | 0.917 | -1.0% | 1.000 | pass |
| sky130_fd_sc_hdll__nand3_2 | C-Y@(A&B) | cell_rise | 0.016 | 0.00092 | 1.009 | 1.018 | -0.8% | 1.000 | pass |
| sky130_fd_sc_hdll__nand3_2 | C-Y@(A&B) | fall_transition | 0.016 | 0.00092 | 0.681 | 0.694 | -1.9% | 1.000 | pass |
| sky130_fd_sc_hdll__nand3_2 | C-Y@(A&B) | rise_transition | 0.016 | 0.00092 | 1.130 | 1.146 | -1.4% | 1.000 | pass |
| sky130_fd_sc_hdll__nand3_2 | C-Y@(A&B) | cell_fall | 1 | 0.13 | 20.570 | 20.968 | -1.9% | 3.085 | pass |
| sky130_fd_sc_hdll__nand3_2 | C-Y@(A&B) | cell_rise | 1 | 0.13 | 11.831 | 11.876 | -0.4% | 1.775 | pass |
| sky130_fd_sc_hdll__nand3_2 | C-Y@(A&B) | fall_transition | 1 | 0.13 | 18.824 | 19.069 | -1.3% | 2.824 | pass |
| sky130_fd_sc_hdll__nand3_2 | C-Y@(A&B) | rise_transition | 1 | 0.13 | 15.638 | 15.779 | -0.9% | 2.346 | pass |
| sky130_fd_sc_hdll__a21oi_1 | A1-Y@(A2&!B1) | cell_fall | 0.016 | 0.00079 | 1.494 | 1.535 | -2.7% | 1.000 | pass |
| sky130_fd_sc_hdll__a21oi_1 | A1-Y@(A2&!B1) | cell_rise | 0.016 | 0.00079 | 1.432 | 1.459 | -1.9% | 1.000 | pass |
| sky130_fd_sc_hdll__a21oi_1 | A1-Y@(A2&!B1) | fall_transition | 0.016 | 0.00079 | 1.276 | 1.315 | -3.1% | 1.000 | pass |
| sky130_fd_sc_hdll__a21oi_1 | A1-Y@(A2&!B1) | rise_transition | 0.016 | 0.00079 | 1.164 | 1.192 | -2.3% | 1.000 | pass |
| sky130_fd_sc_hdll__a21oi_1 | A1-Y@(A2&!B1) | cell_fall | 1 | 0.036 | 23.754 | 24.178 | -1.8% | 3.563 | pass |
| sky130_fd_sc_hdll__a21oi_1 | A1-Y@(A2&!B1) | cell_rise | 1 | 0.036 | 15.304 | 15.610 | -2.0% | 2.296 | pass |
| sky130_fd_sc_hdll__a21oi_1 | A1-Y@(A2&!B1) | fall_transition | 1 | 0.036 | 4.927 | 4.904 | +0.5% | 1.000 | pass |
| sky130_fd_sc_hdll__a21oi_1 | A1-Y@(A2&!B1) | rise_transition | 1 | 0.036 | 19.108 | 19.588 | -2.5% | 2.866 | pass |
| sky130_fd_sc_hdll__a21oi_1 | A2-Y@(A1&!B1) | cell_fall | 0.016 | 0.00079 | 1.436 | 1.474 | -2.7% | 1.000 | pass |
| sky130_fd_sc_hdll__a21oi_1 | A2-Y@(A1&!B1) | cell_rise | 0.016 | 0.00079 | 1.863 | 1.856 | +0.4% | 1.000 | pass |
| sky130_fd_sc_hdll__a21oi_1 | A2-Y@(A1&!B1) | fall_transition | 0.016 | 0.00079 | 1.283 | 1.324 | -3.2% | 1.000 | pass |
| sky130_fd_sc_hdll__a21oi_1 | A2-Y@(A1&!B1) | rise_transition | 0.016 | 0.00079 | 1.903 | 1.922 | -1.0% | 1.000 | pass |
| sky130_fd_sc_hdll__a21oi_1 | A2-Y@(A1&!B1) | cell_fall | 1 | 0.036 | 24.439 | 24.600 | -0.7% | 3.666 | pass |
| sky130_fd_sc_hdll__a21oi_1 | A2-Y@(A1&!B1) | cell_rise | 1 | 0.036 | 15.712 | 15.403 | +2.0% | 2.357 | pass |
| sky130_fd_sc_hdll__a21oi_1 | A2-Y@(A1&!B1) | fall_transition | 1 | 0.036 | 8.033 | 8.203 | -2.1% | 1.205 | pass |
| sky130_fd_sc_hdll__a21oi_1 | A2-Y@(A1&!B1) | rise_transition | 1 | 0.036 | 19.690 | 19.863 | -0.9% | 2.953 | pass |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(!A1&!A2) | cell_fall | 0.016 | 0.00079 | 0.691 | 0.697 | -0.9% | 1.000 | pass |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(!A1&!A2) | cell_rise | 0.016 | 0.00079 | 0.964 | 0.994 | -3.2% | 1.000 | pass |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(!A1&!A2) | fall_transition | 0.016 | 0.00079 | 0.584 | 0.609 | -4.3% | 1.000 | pass |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(!A1&!A2) | rise_transition | 0.016 | 0.00079 | 0.906 | 0.928 | -2.4% | 1.000 | pass |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(!A1&!A2) | cell_fall | 1 | 0.036 | 23.663 | 23.877 | -0.9% | 3.549 | pass |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(!A1&!A2) | cell_rise | 1 | 0.036 | 12.795 | 13.108 | -2.4% | 1.919 | pass |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(!A1&!A2) | fall_transition | 1 | 0.036 | 1.726 | 1.742 | -0.9% | 1.000 | pass |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(!A1&!A2) | rise_transition | 1 | 0.036 | 13.465 | 13.847 | -2.8% | 2.020 | pass |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(!A1&A2) | cell_fall | 0.016 | 0.00079 | 0.693 | 0.700 | -0.9% | 1.000 | pass |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(!A1&A2) | cell_rise | 0.016 | 0.00079 | 1.220 | 1.263 | -3.5% | 1.000 | pass |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(!A1&A2) | fall_transition | 0.016 | 0.00079 | 0.590 | 0.608 | -3.1% | 1.000 | pass |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(!A1&A2) | rise_transition | 0.016 | 0.00079 | 1.174 | 1.201 | -2.3% | 1.000 | pass |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(!A1&A2) | cell_fall | 1 | 0.036 | 23.670 | 23.885 | -0.9% | 3.551 | pass |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(!A1&A2) | cell_rise | 1 | 0.036 | 15.599 | 15.993 | -2.5% | 2.340 | pass |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(!A1&A2) | fall_transition | 1 | 0.036 | 1.716 | 1.733 | -1.0% | 1.000 | pass |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(!A1&A2) | rise_transition | 1 | 0.036 | 18.958 | 19.601 | -3.4% | 2.844 | pass |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(A1&!A2) | cell_fall | 0.016 | 0.00079 | 0.702 | 0.710 | -1.1% | 1.000 | pass |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(A1&!A2) | cell_rise | 0.016 | 0.00079 | 1.754 | 1.792 | -2.2% | 1.000 | pass |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(A1&!A2) | fall_transition | 0.016 | 0.00079 | 1.138 | 1.156 | -1.6% | 1.000 | pass |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(A1&!A2) | rise_transition | 0.016 | 0.00079 | 1.906 | 1.926 | -1.1% | 1.000 | pass |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(A1&!A2) | cell_fall | 1 | 0.036 | 23.676 | 23.898 | -0.9% | 3.551 | pass |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(A1&!A2) | cell_rise | 1 | 0.036 | 16.095 | 16.336 | -1.5% | 2.414 | pass |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(A1&!A2) | fall_transition | 1 | 0.036 | 1.783 | 1.802 | -1.1% | 1.000 | pass |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(A1&!A2) | rise_transition | 1 | 0.036 | 19.608 | 19.996 | -2.0% | 2.941 | pass |
| sky130_fd_sc_hdll__mux2_1 | A0-X@(!A1&!S) | cell_fall | 0.016 | 0.00087 | 9.131 | 9.163 | -0.3% | 1.370 | pass |
| sky130_fd_sc_hdll__mux2_1 | A0-X@(!A1&!S) | cell_rise | 0.016 | 0.00087 | 5.305 | 5.336 | -0.6% | 1.000 | pass |
| sky130_fd_sc_hdll__mux2_1 | A0-X@(!A1&!S) | fall_transition | 0.016 | 0.00087 | 1.568 | 1.592 | -1.6% | 1.000 | pass |
| sky130_fd_sc_hdll__mux2_1 | A0-X@(!A1&!S) | rise_transition | 0.016 | 0.00087 | 1.006 | 1.025 | -1.9% | 1.000 | pass |
| sky130_fd_sc_hdll__mux2_1 | A0-X@(!A1&!S) | cell_fall | 1 | 0.083 | 22.862 | 22.845 | +0.1% | 3.429 | pass |
| sky130_fd_sc_hdll__mux2_1 | A0-X@(!A1&!S) | cell_rise | 1 | 0.083 | 44.152 | 43.791 | +0.8% | 6.623 | pass |
| sky130_fd_sc_hdll__mux2_1 | A0-X@(!A1&!S) | fall_transition | 1 | 0.083 | 18.964 | 19.189 | -1.2% | 2.845 | pass |
| sky130_fd_sc_hdll__mux2_1 | A0-X@(!A1&!S) | rise_transition | 1 | 0.083 | 28.046 | 28.060 | -0.1% | 4.207 | pass |
| sky130_fd_sc_hdll__mux2_1 | A0-X@(A1&!S) | cell_fall | 0.016 | 0.00087 | 10.270 | 10.229 | +0.4% | 1.541 | pass |
| sky130_fd_sc_hdll__mux2_1 | A0-X@(A1&!S) | cell_rise | 0.016 | 0.00087 | 5.180 | 5.211 | -0.6% | 1.000 | pass |
| sky130_fd_sc_hdll__mux2_1 | A0-X@(A1&!S) | fall_transition | 0.016 | 0.00087 | 1.662 | 1.548 | +6.9% | 1.000 | pass |
| sky130_fd_sc_hdll__mux2_1 | A0-X@(A1&!S) | rise_transition | 0.016 | 0.00087 | 1.138 | 1.164 | -2.3% | 1.000 | pass |
| sky130_fd_sc_hdll__mux2_1 | A0-X@(A1&!S) | cell_fall | 1 | 0.083 | 22.196 | 22.030 | +0.7% | 3.329 | pass |
| sky130_fd_sc_hdll__mux2_1 | A0-X@(A1&!S) | cell_rise | 1 | 0.083 | 44.163 | 43.813 | +0.8% | 6.624 | pass |
| sky130_fd_sc_hdll__mux2_1 | A0-X@(A1&!S) | fall_transition | 1 | 0.083 | 19.450 | 19.726 | -1.4% | 2.918 | pass |
| sky130_fd_sc_hdll__mux2_1 | A0-X@(A1&!S) | rise_transition | 1 | 0.083 | 28.027 | 28.054 | -0.1% | 4.204 | pass |
| sky130_fd_sc_hdll__mux2_1 | A1-X@(!A0&S) | cell_fall | 0.016 | 0.00087 | 9.347 | 9.134 | +2.3% | 1.402 | pass |
| sky130_fd_sc_hdll__mux2_1 | A1-X@(!A0&S) | cell_rise | 0.016 | 0.00087 | 5.520 | 5.538 | -0.3% | 1.000 | pass |
| sky130_fd_sc_hdll__mux2_1 | A1-X@(!A0&S) | fall_transition | 0.016 | 0.00087 | 1.565 | 1.541 | +1.5% | 1.000 | pass |
| sky130_fd_sc_hdll__mux2_1 | A1-X@(!A0&S) | rise_transition | 0.016 | 0.00087 | 0.998 | 0.986 | +1.1% | 1.000 | pass |
| sky130_fd_sc_hdll__mux2_1 | A1-X@(!A0&S) | cell_fall | 1 | 0.083 | 23.009 | 22.338 | +2.9% | 3.451 | pass |
| sky130_fd_sc_hdll__mux2_1 | A1-X@(!A0&S) | cell_rise | 1 | 0.083 | 44.257 | 42.860 | +3.2% | 6.639 | pass |
| sky130_fd_sc_hdll__mux2_1 | A1-X@(!A0&S) | fall_transition | 1 | 0.083 | 18.915 | 19.082 | -0.9% | 2.837 | pass |
| sky130_fd_sc_hdll__mux2_1 | A1-X@(!A0&S) | rise_transition | 1 | 0.083 | 28.039 | 28.050 | -0.0% | 4.206 | pass |
| sky130_fd_sc_hdll__mux2_1 | A1-X@(A0&S) | cell_fall | 0.016 | 0.00087 | 10.870 | 10.593 | +2.5% | 1.630 | pass |
| sky130_fd_sc_hdll__mux2_1 | A1-X@(A0&S) | cell_rise | 0.016 | 0.00087 | 5.497 | 5.511 | -0.3% | 1.000 | pass |
| sky130_fd_sc_hdll__mux2_1 | A1-X@(A0&S) | fall_transition | 0.016 | 0.00087 | 1.799 | 1.730 | +3.8% | 1.000 | pass |
| sky130_fd_sc_hdll__mux2_1 | A1-X@(A0&S) | rise_transition | 0.016 | 0.00087 | 1.203 | 1.202 | +0.1% | 1.000 | pass |
| sky130_fd_sc_hdll__mux2_1 | A1-X@(A0&S) | cell_fall | 1 | 0.083 | 22.469 | 21.703 | +3.4% | 3.370 | pass |
| sky130_fd_sc_hdll__mux2_1 | A1-X@(A0&S) | cell_rise | 1 | 0.083 | 44.339 | 42.955 | +3.1% | 6.651 | pass |
| sky130_fd_sc_hdll__mux2_1 | A1-X@(A0&S) | fall_transition | 1 | 0.083 | 19.463 | 19.691 | -1.2% | 2.919 | pass |
| sky130_fd_sc_hdll__mux2_1 | A1-X@(A0&S) | rise_transition | 1 | 0.083 | 28.017 | 28.042 | -0.1% | 4.202 | pass |
| sky130_fd_sc_hdll__mux2_1 | S-X@(!A0&A1) | cell_fall | 0.016 | 0.00087 | 10.670 | 10.614 | +0.5% | 1.601 | pass |
| sky130_fd_sc_hdll__mux2_1 | S-X@(!A0&A1) | cell_rise | 0.016 | 0.00087 | 5.587 | 5.615 | -0.5% | 1.000 | pass |
| sky130_fd_sc_hdll__mux2_1 | S-X@(!A0&A1) | fall_transition | 0.016 | 0.00087 | 1.662 | 1.548 | +6.8% | 1.000 | pass |
| sky130_fd_sc_hdll__mux2_1 | S-X@(!A0&A1) | rise_transition | 0.016 | 0.00087 | 0.997 | 0.986 | +1.1% | 1.000 | pass |
| sky130_fd_sc_hdll__mux2_1 | S-X@(!A0&A1) | cell_fall | 1 | 0.083 | 23.053 | 22.700 | +1.5% | 3.458 | pass |
| sky130_fd_sc_hdll__mux2_1 | S-X@(!A0&A1) | cell_rise | 1 | 0.083 | 45.487 | 43.874 | +3.5% | 6.823 | pass |
| sky130_fd_sc_hdll__mux2_1 | S-X@(!A0&A1) | fall_transition | 1 | 0.083 | 19.420 | 19.705 | -1.5% | 2.913 | pass |
| sky130_fd_sc_hdll__mux2_1 | S-X@(!A0&A1) | rise_transition | 1 | 0.083 | 28.050 | 28.067 | -0.1% | 4.207 | pass |
| sky130_fd_sc_hdll__mux2_1 | S-X@(A0&!A1) | cell_fall | 0.016 | 0.00087 | 10.697 | 10.492 | +1.9% | 1.605 | pass |
| sky130_fd_sc_hdll__mux2_1 | S-X@(A0&!A1) | cell_rise | 0.016 | 0.00087 | 7.237 | 7.163 | +1.0% | 1.086 | pass |
| sky130_fd_sc_hdll__mux2_1 | S-X@(A0&!A1) | fall_transition | 0.016 | 0.00087 | 1.798 | 1.729 | +3.8% | 1.000 | pass |
| sky130_fd_sc_hdll__mux2_1 | S-X@(A0&!A1) | rise_transition | 0.016 | 0.00087 | 0.978 | 0.999 | -2.1% | 1.000 | pass |
| sky130_fd_sc_hdll__mux2_1 | S-X@(A0&!A1) | cell_fall | 1 | 0.083 | 43.632 | 44.298 | -1.5% | 6.545 | pass |
| sky130_fd_sc_hdll__mux2_1 | S-X@(A0&!A1) | cell_rise | 1 | 0.083 | 23.592 | 23.403 | +0.8% | 3.539 | pass |
| sky130_fd_sc_hdll__mux2_1 | S-X@(A0&!A1) | fall_transition | 1 | 0.083 | 19.622 | 19.855 | -1.2% | 2.943 | pass |
| sky130_fd_sc_hdll__mux2_1 | S-X@(A0&!A1) | rise_transition | 1 | 0.083 | 28.086 | 28.115 | -0.1% | 4.213 | pass |
| sky130_fd_sc_hdll__xor2_1 | A-X@(!B) | cell_fall | 0.016 | 0.00079 | 3.767 | 3.851 | -2.2% | 1.000 | pass |
| sky130_fd_sc_hdll__xor2_1 | A-X@(!B) | cell_rise | 0.016 | 0.00079 | 2.111 | 2.181 | -3.3% | 1.000 | pass |
| sky130_fd_sc_hdll__xor2_1 | A-X@(!B) | fall_transition | 0.016 | 0.00079 | 0.811 | 0.835 | -3.0% | 1.000 | pass |
| sky130_fd_sc_hdll__xor2_1 | A-X@(!B) | rise_transition | 0.016 | 0.00079 | 1.501 | 1.585 | -5.6% | 1.000 | pass |
| sky130_fd_sc_hdll__xor2_1 | A-X@(!B) | cell_fall | 1 | 0.036 | 11.917 | 11.851 | +0.6% | 1.788 | pass |
| sky130_fd_sc_hdll__xor2_1 | A-X@(!B) | cell_rise | 1 | 0.036 | 26.020 | 26.516 | -1.9% | 3.903 | pass |
| sky130_fd_sc_hdll__xor2_1 | A-X@(!B) | fall_transition | 1 | 0.036 | 8.531 | 8.710 | -2.1% | 1.280 | pass |
| sky130_fd_sc_hdll__xor2_1 | A-X@(!B) | rise_transition | 1 | 0.036 | 19.812 | 20.824 | -5.1% | 2.972 | pass |
| sky130_fd_sc_hdll__xor2_1 | A-X@(B) | cell_fall | 0.016 | 0.00079 | 1.558 | 1.563 | -0.3% | 1.000 | pass |
| sky130_fd_sc_hdll__xor2_1 | A-X@(B) | cell_rise | 0.016 | 0.00079 | 2.081 | 2.161 | -3.8% | 1.000 | pass |
| sky130_fd_sc_hdll__xor2_1 | A-X@(B) | fall_transition | 0.016 | 0.00079 | 1.501 | 1.516 | -1.0% | 1.000 | pass |
| sky130_fd_sc_hdll__xor2_1 | A-X@(B) | rise_transition | 0.016 | 0.00079 | 2.207 | 2.292 | -3.9% | 1.000 | pass |
| sky130_fd_sc_hdll__xor2_1 | A-X@(B) | cell_fall | 1 | 0.036 | 24.463 | 23.884 | +2.4% | 3.669 | pass |
| sky130_fd_sc_hdll__xor2_1 | A-X@(B) | cell_rise | 1 | 0.036 | 15.919 | 16.586 | -4.2% | 2.388 | pass |
| sky130_fd_sc_hdll__xor2_1 | A-X@(B) | fall_transition | 1 | 0.036 | 8.246 | 8.406 | -1.9% | 1.237 | pass |
| sky130_fd_sc_hdll__xor2_1 | A-X@(B) | rise_transition | 1 | 0.036 | 20.053 | 20.822 | -3.8% | 3.008 | pass |
| sky130_fd_sc_hdll__xor2_1 | B-X@(!A) | cell_fall | 0.016 | 0.00079 | 3.761 | 3.856 | -2.5% | 1.000 | pass |
| sky130_fd_sc_hdll__xor2_1 | B-X@(!A) | cell_rise | 0.016 | 0.00079 | 2.567 | 2.685 | -4.6% | 1.000 | pass |
| sky130_fd_sc_hdll__xor2_1 | B-X@(!A) | fall_transition | 0.016 | 0.00079 | 0.805 | 0.830 | -3.1% | 1.000 | pass |
| sky130_fd_sc_hdll__xor2_1 | B-X@(!A) | rise_transition | 0.016 | 0.00079 | 2.212 | 2.297 | -3.8% | 1.000 | pass |
| sky130_fd_sc_hdll__xor2_1 | B-X@(!A) | cell_fall | 1 | 0.036 | 11.739 | 12.066 | -2.8% | 1.761 | pass |
| sky130_fd_sc_hdll__xor2_1 | B-X@(!A) | cell_rise | 1 | 0.036 | 26.359 | 27.398 | -3.9% | 3.954 | pass |
| sky130_fd_sc_hdll__xor2_1 | B-X@(!A) | fall_transition | 1 | 0.036 | 8.546 | 8.719 | -2.0% | 1.282 | pass |
| sky130_fd_sc_hdll__xor2_1 | B-X@(!A) | rise_transition | 1 | 0.036 | 20.385 | 21.178 | -3.9% | 3.058 | pass |
| sky130_fd_sc_hdll__xor2_1 | B-X@(A) | cell_fall | 0.016 | 0.00079 | 1.612 | 1.642 | -1.9% | 1.000 | pass |
| sky130_fd_sc_hdll__xor2_1 | B-X@(A) | cell_rise | 0.016 | 0.00079 | 1.635 | 1.718 | -5.1% | 1.000 | pass |
| sky130_fd_sc_hdll__xor2_1 | B-X@(A) | fall_transition | 0.016 | 0.00079 | 1.488 | 1.501 | -0.9% | 1.000 | pass |
| sky130_fd_sc_hdll__xor2_1 | B-X@(A) | rise_transition | 0.016 | 0.00079 | 1.491 | 1.574 | -5.6% | 1.000 | pass |
| sky130_fd_sc_hdll__xor2_1 | B-X@(A) | cell_fall | 1 | 0.036 | 23.757 | 24.492 | -3.1% | 3.564 | pass |
| sky130_fd_sc_hdll__xor2_1 | B-X@(A) | cell_rise | 1 | 0.036 | 15.504 | 16.378 | -5.6% | 2.326 | pass |
| sky130_fd_sc_hdll__xor2_1 | B-X@(A) | fall_transition | 1 | 0.036 | 5.028 | 4.846 | +3.6% | 1.000 | pass |
| sky130_fd_sc_hdll__xor2_1 | B-X@(A) | rise_transition | 1 | 0.036 | 19.471 | 20.476 | -5.2% | 2.921 | pass |

## Mid-table gate

Run midtable-main-20261221-2135 ran 1000 Monte Carlo samples (seed 61483), drawn again for every cell but the 9 whose committed samples of run midtable-main-20261221-1424 it kept, at one point of every cell inside the fourth interval of both axes, and compared the sigma with the bilinear interpolation of the unfiltered tables. A table misses where the two differ by more than 15% of the entry, with no floor. Percentages are of the entry, and positive where the table is high.

| cell | arc | table | input transition | load | table (ps) | Monte Carlo (ps) | off by | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_4 | A-Y | cell_fall | 0.2 | 0.04 | 5.860 | 5.952 | -1.6% | 0.879 | pass |
| sky130_fd_sc_hd__clkinv_4 | A-Y | cell_rise | 0.2 | 0.04 | 1.016 | 1.022 | -0.7% | 0.152 | pass |
| sky130_fd_sc_hd__clkinv_4 | A-Y | fall_transition | 0.2 | 0.04 | 0.896 | 0.832 | +7.1% | 0.134 | pass |
| sky130_fd_sc_hd__clkinv_4 | A-Y | rise_transition | 0.2 | 0.04 | 0.325 | 0.327 | -0.6% | 0.049 | pass |
| sky130_fd_sc_hd__nand3_2 | A-Y | cell_fall | 0.2 | 0.02 | 4.583 | 4.814 | -5.0% | 0.687 | pass |
| sky130_fd_sc_hd__nand3_2 | A-Y | cell_rise | 0.2 | 0.02 | 2.105 | 2.098 | +0.4% | 0.316 | pass |
| sky130_fd_sc_hd__nand3_2 | A-Y | fall_transition | 0.2 | 0.02 | 1.649 | 1.714 | -3.9% | 0.247 | pass |
| sky130_fd_sc_hd__nand3_2 | A-Y | rise_transition | 0.2 | 0.02 | 1.493 | 1.486 | +0.4% | 0.224 | pass |
| sky130_fd_sc_hd__nand3_2 | B-Y | cell_fall | 0.2 | 0.02 | 4.838 | 4.976 | -2.9% | 0.726 | pass |
| sky130_fd_sc_hd__nand3_2 | B-Y | cell_rise | 0.2 | 0.02 | 2.327 | 2.454 | -5.5% | 0.349 | pass |
| sky130_fd_sc_hd__nand3_2 | B-Y | fall_transition | 0.2 | 0.02 | 2.102 | 2.204 | -4.8% | 0.315 | pass |
| sky130_fd_sc_hd__nand3_2 | B-Y | rise_transition | 0.2 | 0.02 | 1.741 | 1.846 | -6.1% | 0.261 | pass |
| sky130_fd_sc_hd__nand3_2 | C-Y | cell_fall | 0.2 | 0.02 | 5.047 | 5.029 | +0.4% | 0.757 | pass |
| sky130_fd_sc_hd__nand3_2 | C-Y | cell_rise | 0.2 | 0.02 | 2.508 | 2.565 | -2.3% | 0.376 | pass |
| sky130_fd_sc_hd__nand3_2 | C-Y | fall_transition | 0.2 | 0.02 | 2.329 | 2.474 | -6.2% | 0.349 | pass |
| sky130_fd_sc_hd__nand3_2 | C-Y | rise_transition | 0.2 | 0.02 | 1.946 | 2.000 | -2.8% | 0.292 | pass |
| sky130_fd_sc_hd__a21oi_1 | A1-Y | cell_fall | 0.2 | 0.01 | 6.500 | 6.230 | +4.1% | 0.975 | pass |
| sky130_fd_sc_hd__a21oi_1 | A1-Y | cell_rise | 0.2 | 0.01 | 4.559 | 4.611 | -1.1% | 0.684 | pass |
| sky130_fd_sc_hd__a21oi_1 | A1-Y | fall_transition | 0.2 | 0.01 | 1.537 | 1.508 | +1.9% | 0.231 | pass |
| sky130_fd_sc_hd__a21oi_1 | A1-Y | rise_transition | 0.2 | 0.01 | 4.040 | 4.063 | -0.6% | 0.606 | pass |
| sky130_fd_sc_hd__a21oi_1 | A2-Y | cell_fall | 0.2 | 0.01 | 6.833 | 6.719 | +1.7% | 1.025 | pass |
| sky130_fd_sc_hd__a21oi_1 | A2-Y | cell_rise | 0.2 | 0.01 | 4.922 | 4.969 | -1.0% | 0.738 | pass |
| sky130_fd_sc_hd__a21oi_1 | A2-Y | fall_transition | 0.2 | 0.01 | 2.416 | 2.326 | +3.7% | 0.362 | pass |
| sky130_fd_sc_hd__a21oi_1 | A2-Y | rise_transition | 0.2 | 0.01 | 4.419 | 4.447 | -0.6% | 0.663 | pass |
| sky130_fd_sc_hd__a21oi_1 | B1-Y | cell_fall | 0.2 | 0.01 | 6.390 | 6.669 | -4.4% | 0.958 | pass |
| sky130_fd_sc_hd__a21oi_1 | B1-Y | cell_rise | 0.2 | 0.01 | 4.774 | 4.797 | -0.5% | 0.716 | pass |
| sky130_fd_sc_hd__a21oi_1 | B1-Y | fall_transition | 0.2 | 0.01 | 0.409 | 0.426 | -4.2% | 0.061 | pass |
| sky130_fd_sc_hd__a21oi_1 | B1-Y | rise_transition | 0.2 | 0.01 | 4.474 | 4.501 | -0.6% | 0.671 | pass |
| sky130_fd_sc_hd__mux2_1 | A0-X | cell_fall | 0.2 | 0.015 | 11.426 | 11.374 | +0.5% | 1.714 | pass |
| sky130_fd_sc_hd__mux2_1 | A0-X | cell_rise | 0.2 | 0.015 | 12.344 | 12.014 | +2.7% | 1.852 | pass |
| sky130_fd_sc_hd__mux2_1 | A0-X | fall_transition | 0.2 | 0.015 | 2.700 | 2.732 | -1.2% | 0.405 | pass |
| sky130_fd_sc_hd__mux2_1 | A0-X | rise_transition | 0.2 | 0.015 | 3.731 | 3.784 | -1.4% | 0.560 | pass |
| sky130_fd_sc_hd__mux2_1 | A1-X | cell_fall | 0.2 | 0.015 | 11.572 | 11.981 | -3.5% | 1.736 | pass |
| sky130_fd_sc_hd__mux2_1 | A1-X | cell_rise | 0.2 | 0.015 | 12.409 | 12.709 | -2.4% | 1.861 | pass |
| sky130_fd_sc_hd__mux2_1 | A1-X | fall_transition | 0.2 | 0.015 | 2.695 | 2.784 | -3.3% | 0.404 | pass |
| sky130_fd_sc_hd__mux2_1 | A1-X | rise_transition | 0.2 | 0.015 | 3.730 | 3.787 | -1.5% | 0.559 | pass |
| sky130_fd_sc_hd__mux2_1 | S-X[negative_unate] | cell_fall | 0.2 | 0.015 | 16.122 | 16.217 | -0.6% | 2.418 | pass |
| sky130_fd_sc_hd__mux2_1 | S-X[negative_unate] | cell_rise | 0.2 | 0.015 | 8.639 | 8.845 | -2.4% | 1.296 | pass |
| sky130_fd_sc_hd__mux2_1 | S-X[negative_unate] | fall_transition | 0.2 | 0.015 | 2.697 | 2.786 | -3.3% | 0.405 | pass |
| sky130_fd_sc_hd__mux2_1 | S-X[negative_unate] | rise_transition | 0.2 | 0.015 | 3.794 | 3.840 | -1.2% | 0.569 | pass |
| sky130_fd_sc_hd__mux2_1 | S-X[positive_unate] | cell_fall | 0.2 | 0.015 | 11.741 | 11.494 | +2.1% | 1.761 | pass |
| sky130_fd_sc_hd__mux2_1 | S-X[positive_unate] | cell_rise | 0.2 | 0.015 | 13.015 | 13.579 | -4.3% | 1.952 | pass |
| sky130_fd_sc_hd__mux2_1 | S-X[positive_unate] | fall_transition | 0.2 | 0.015 | 2.701 | 2.732 | -1.2% | 0.405 | pass |
| sky130_fd_sc_hd__mux2_1 | S-X[positive_unate] | rise_transition | 0.2 | 0.015 | 3.780 | 3.830 | -1.3% | 0.567 | pass |
| sky130_fd_sc_hd__xor2_1 | A-X[negative_unate] | cell_fall | 0.2 | 0.01 | 6.861 | 6.991 | -1.9% | 1.029 | pass |
| sky130_fd_sc_hd__xor2_1 | A-X[negative_unate] | cell_rise | 0.2 | 0.01 | 5.059 | 4.920 | +2.7% | 0.759 | pass |
| sky130_fd_sc_hd__xor2_1 | A-X[negative_unate] | fall_transition | 0.2 | 0.01 | 2.560 | 2.631 | -2.8% | 0.384 | pass |
| sky130_fd_sc_hd__xor2_1 | A-X[negative_unate] | rise_transition | 0.2 | 0.01 | 4.586 | 4.498 | +1.9% | 0.688 | pass |
| sky130_fd_sc_hd__xor2_1 | A-X[positive_unate] | cell_fall | 0.2 | 0.01 | 4.991 | 5.074 | -1.7% | 0.749 | pass |
| sky130_fd_sc_hd__xor2_1 | A-X[positive_unate] | cell_rise | 0.2 | 0.01 | 7.459 | 7.721 | -3.5% | 1.119 | pass |
| sky130_fd_sc_hd__xor2_1 | A-X[positive_unate] | fall_transition | 0.2 | 0.01 | 2.060 | 2.116 | -2.7% | 0.309 | pass |
| sky130_fd_sc_hd__xor2_1 | A-X[positive_unate] | rise_transition | 0.2 | 0.01 | 4.229 | 4.157 | +1.7% | 0.634 | pass |
| sky130_fd_sc_hd__xor2_1 | B-X[negative_unate] | cell_fall | 0.2 | 0.01 | 6.515 | 6.598 | -1.3% | 0.977 | pass |
| sky130_fd_sc_hd__xor2_1 | B-X[negative_unate] | cell_rise | 0.2 | 0.01 | 4.696 | 4.583 | +2.4% | 0.704 | pass |
| sky130_fd_sc_hd__xor2_1 | B-X[negative_unate] | fall_transition | 0.2 | 0.01 | 1.693 | 1.735 | -2.5% | 0.254 | pass |
| sky130_fd_sc_hd__xor2_1 | B-X[negative_unate] | rise_transition | 0.2 | 0.01 | 4.209 | 4.146 | +1.5% | 0.631 | pass |
| sky130_fd_sc_hd__xor2_1 | B-X[positive_unate] | cell_fall | 0.2 | 0.01 | 4.801 | 4.997 | -4.1% | 0.720 | pass |
| sky130_fd_sc_hd__xor2_1 | B-X[positive_unate] | cell_rise | 0.2 | 0.01 | 8.008 | 7.906 | +1.3% | 1.201 | pass |
| sky130_fd_sc_hd__xor2_1 | B-X[positive_unate] | fall_transition | 0.2 | 0.01 | 2.051 | 2.104 | -2.6% | 0.308 | pass |
| sky130_fd_sc_hd__xor2_1 | B-X[positive_unate] | rise_transition | 0.2 | 0.01 | 4.744 | 4.606 | +2.9% | 0.712 | pass |
| sky130_fd_sc_hd__dfrtp_1 | CLK-Q<rising_edge> | cell_fall | 0.2 | 0.015 | 14.603 | 14.909 | -2.1% | 2.190 | pass |
| sky130_fd_sc_hd__dfrtp_1 | CLK-Q<rising_edge> | cell_rise | 0.2 | 0.015 | 16.544 | 16.803 | -1.6% | 2.482 | pass |
| sky130_fd_sc_hd__dfrtp_1 | CLK-Q<rising_edge> | fall_transition | 0.2 | 0.015 | 2.639 | 2.593 | +1.8% | 0.396 | pass |
| sky130_fd_sc_hd__dfrtp_1 | CLK-Q<rising_edge> | rise_transition | 0.2 | 0.015 | 3.737 | 3.636 | +2.7% | 0.561 | pass |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B-Q<clear> | cell_fall | 0.2 | 0.015 | 9.214 | 9.364 | -1.6% | 1.382 | pass |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B-Q<clear> | fall_transition | 0.2 | 0.015 | 2.535 | 2.590 | -2.2% | 0.380 | pass |
| sky130_fd_sc_hdll__clkinv_4 | A-Y | cell_fall | 0.2 | 0.03 | 4.441 | 4.479 | -0.9% | 0.666 | pass |
| sky130_fd_sc_hdll__clkinv_4 | A-Y | cell_rise | 0.2 | 0.03 | 0.742 | 0.749 | -0.9% | 0.111 | pass |
| sky130_fd_sc_hdll__clkinv_4 | A-Y | fall_transition | 0.2 | 0.03 | 0.962 | 0.997 | -3.7% | 0.144 | pass |
| sky130_fd_sc_hdll__clkinv_4 | A-Y | rise_transition | 0.2 | 0.03 | 0.442 | 0.457 | -3.3% | 0.066 | pass |
| sky130_fd_sc_hdll__nand3_2 | A-Y@(B&C) | cell_fall | 0.2 | 0.018 | 3.818 | 3.933 | -3.0% | 0.573 | pass |
| sky130_fd_sc_hdll__nand3_2 | A-Y@(B&C) | cell_rise | 0.2 | 0.018 | 2.029 | 2.041 | -0.6% | 0.304 | pass |
| sky130_fd_sc_hdll__nand3_2 | A-Y@(B&C) | fall_transition | 0.2 | 0.018 | 2.391 | 2.434 | -1.8% | 0.359 | pass |
| sky130_fd_sc_hdll__nand3_2 | A-Y@(B&C) | rise_transition | 0.2 | 0.018 | 2.344 | 2.363 | -0.8% | 0.352 | pass |
| sky130_fd_sc_hdll__nand3_2 | B-Y@(A&C) | cell_fall | 0.2 | 0.018 | 3.915 | 3.976 | -1.6% | 0.587 | pass |
| sky130_fd_sc_hdll__nand3_2 | B-Y@(A&C) | cell_rise | 0.2 | 0.018 | 2.287 | 2.332 | -2.0% | 0.343 | pass |
| sky130_fd_sc_hdll__nand3_2 | B-Y@(A&C) | fall_transition | 0.2 | 0.018 | 2.832 | 2.893 | -2.2% | 0.425 | pass |
| sky130_fd_sc_hdll__nand3_2 | B-Y@(A&C) | rise_transition | 0.2 | 0.018 | 2.725 | 2.790 | -2.4% | 0.409 | pass |
| sky130_fd_sc_hdll__nand3_2 | C-Y@(A&B) | cell_fall | 0.2 | 0.018 | 4.081 | 4.026 | +1.3% | 0.612 | pass |
| sky130_fd_sc_hdll__nand3_2 | C-Y@(A&B) | cell_rise | 0.2 | 0.018 | 2.491 | 2.455 | +1.4% | 0.374 | pass |
| sky130_fd_sc_hdll__nand3_2 | C-Y@(A&B) | fall_transition | 0.2 | 0.018 | 2.988 | 3.068 | -2.7% | 0.448 | pass |
| sky130_fd_sc_hdll__nand3_2 | C-Y@(A&B) | rise_transition | 0.2 | 0.018 | 3.071 | 3.014 | +1.8% | 0.461 | pass |
| sky130_fd_sc_hdll__a21oi_1 | A1-Y@(A2&!B1) | cell_fall | 0.2 | 0.008 | 4.981 | 5.124 | -2.9% | 0.747 | pass |
| sky130_fd_sc_hdll__a21oi_1 | A1-Y@(A2&!B1) | cell_rise | 0.2 | 0.008 | 4.160 | 4.061 | +2.4% | 0.624 | pass |
| sky130_fd_sc_hdll__a21oi_1 | A1-Y@(A2&!B1) | fall_transition | 0.2 | 0.008 | 2.117 | 2.140 | -1.1% | 0.318 | pass |
| sky130_fd_sc_hdll__a21oi_1 | A1-Y@(A2&!B1) | rise_transition | 0.2 | 0.008 | 4.898 | 4.790 | +2.2% | 0.735 | pass |
| sky130_fd_sc_hdll__a21oi_1 | A2-Y@(A1&!B1) | cell_fall | 0.2 | 0.008 | 5.305 | 5.241 | +1.2% | 0.796 | pass |
| sky130_fd_sc_hdll__a21oi_1 | A2-Y@(A1&!B1) | cell_rise | 0.2 | 0.008 | 4.583 | 4.613 | -0.6% | 0.687 | pass |
| sky130_fd_sc_hdll__a21oi_1 | A2-Y@(A1&!B1) | fall_transition | 0.2 | 0.008 | 3.025 | 3.115 | -3.0% | 0.454 | pass |
| sky130_fd_sc_hdll__a21oi_1 | A2-Y@(A1&!B1) | rise_transition | 0.2 | 0.008 | 5.471 | 5.504 | -0.6% | 0.821 | pass |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(!A1&!A2) | cell_fall | 0.2 | 0.008 | 4.834 | 4.795 | +0.8% | 0.725 | pass |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(!A1&!A2) | cell_rise | 0.2 | 0.008 | 3.287 | 3.246 | +1.2% | 0.493 | pass |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(!A1&!A2) | fall_transition | 0.2 | 0.008 | 0.346 | 0.342 | +1.2% | 0.052 | pass |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(!A1&!A2) | rise_transition | 0.2 | 0.008 | 3.872 | 3.824 | +1.3% | 0.581 | pass |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(!A1&A2) | cell_fall | 0.2 | 0.008 | 4.833 | 4.795 | +0.8% | 0.725 | pass |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(!A1&A2) | cell_rise | 0.2 | 0.008 | 4.043 | 3.963 | +2.0% | 0.606 | pass |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(!A1&A2) | fall_transition | 0.2 | 0.008 | 0.349 | 0.343 | +1.6% | 0.052 | pass |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(!A1&A2) | rise_transition | 0.2 | 0.008 | 4.916 | 4.809 | +2.2% | 0.737 | pass |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(A1&!A2) | cell_fall | 0.2 | 0.008 | 4.835 | 4.794 | +0.9% | 0.725 | pass |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(A1&!A2) | cell_rise | 0.2 | 0.008 | 4.547 | 4.520 | +0.6% | 0.682 | pass |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(A1&!A2) | fall_transition | 0.2 | 0.008 | 0.461 | 0.432 | +6.2% | 0.069 | pass |
| sky130_fd_sc_hdll__a21oi_1 | B1-Y@(A1&!A2) | rise_transition | 0.2 | 0.008 | 5.478 | 5.510 | -0.6% | 0.822 | pass |
| sky130_fd_sc_hdll__mux2_1 | A0-X@(!A1&!S) | cell_fall | 0.2 | 0.012 | 12.093 | 11.824 | +2.2% | 1.814 | pass |
| sky130_fd_sc_hdll__mux2_1 | A0-X@(!A1&!S) | cell_rise | 0.2 | 0.012 | 9.868 | 9.940 | -0.7% | 1.480 | pass |
| sky130_fd_sc_hdll__mux2_1 | A0-X@(!A1&!S) | fall_transition | 0.2 | 0.012 | 4.409 | 4.322 | +2.0% | 0.661 | pass |
| sky130_fd_sc_hdll__mux2_1 | A0-X@(!A1&!S) | rise_transition | 0.2 | 0.012 | 4.372 | 4.511 | -3.2% | 0.656 | pass |
| sky130_fd_sc_hdll__mux2_1 | A0-X@(A1&!S) | cell_fall | 0.2 | 0.012 | 12.133 | 11.858 | +2.3% | 1.820 | pass |
| sky130_fd_sc_hdll__mux2_1 | A0-X@(A1&!S) | cell_rise | 0.2 | 0.012 | 10.003 | 10.074 | -0.7% | 1.500 | pass |
| sky130_fd_sc_hdll__mux2_1 | A0-X@(A1&!S) | fall_transition | 0.2 | 0.012 | 2.997 | 2.969 | +0.9% | 0.449 | pass |
| sky130_fd_sc_hdll__mux2_1 | A0-X@(A1&!S) | rise_transition | 0.2 | 0.012 | 4.321 | 4.461 | -3.2% | 0.648 | pass |
| sky130_fd_sc_hdll__mux2_1 | A1-X@(!A0&S) | cell_fall | 0.2 | 0.012 | 12.322 | 12.162 | +1.3% | 1.848 | pass |
| sky130_fd_sc_hdll__mux2_1 | A1-X@(!A0&S) | cell_rise | 0.2 | 0.012 | 9.953 | 9.654 | +3.0% | 1.493 | pass |
| sky130_fd_sc_hdll__mux2_1 | A1-X@(!A0&S) | fall_transition | 0.2 | 0.012 | 4.626 | 4.623 | +0.1% | 0.694 | pass |
| sky130_fd_sc_hdll__mux2_1 | A1-X@(!A0&S) | rise_transition | 0.2 | 0.012 | 4.376 | 4.489 | -2.6% | 0.656 | pass |
| sky130_fd_sc_hdll__mux2_1 | A1-X@(A0&S) | cell_fall | 0.2 | 0.012 | 12.675 | 12.513 | +1.3% | 1.901 | pass |
| sky130_fd_sc_hdll__mux2_1 | A1-X@(A0&S) | cell_rise | 0.2 | 0.012 | 10.209 | 9.915 | +2.9% | 1.531 | pass |
| sky130_fd_sc_hdll__mux2_1 | A1-X@(A0&S) | fall_transition | 0.2 | 0.012 | 2.974 | 3.004 | -1.0% | 0.446 | pass |
| sky130_fd_sc_hdll__mux2_1 | A1-X@(A0&S) | rise_transition | 0.2 | 0.012 | 4.310 | 4.413 | -2.4% | 0.646 | pass |
| sky130_fd_sc_hdll__mux2_1 | S-X@(!A0&A1) | cell_fall | 0.2 | 0.012 | 12.435 | 12.219 | +1.7% | 1.865 | pass |
| sky130_fd_sc_hdll__mux2_1 | S-X@(!A0&A1) | cell_rise | 0.2 | 0.012 | 10.703 | 10.583 | +1.1% | 1.605 | pass |
| sky130_fd_sc_hdll__mux2_1 | S-X@(!A0&A1) | fall_transition | 0.2 | 0.012 | 2.996 | 2.969 | +0.9% | 0.449 | pass |
| sky130_fd_sc_hdll__mux2_1 | S-X@(!A0&A1) | rise_transition | 0.2 | 0.012 | 4.376 | 4.488 | -2.6% | 0.656 | pass |
| sky130_fd_sc_hdll__mux2_1 | S-X@(A0&!A1) | cell_fall | 0.2 | 0.012 | 15.102 | 15.063 | +0.3% | 2.265 | pass |
| sky130_fd_sc_hdll__mux2_1 | S-X@(A0&!A1) | cell_rise | 0.2 | 0.012 | 8.486 | 8.729 | -2.9% | 1.273 | pass |
| sky130_fd_sc_hdll__mux2_1 | S-X@(A0&!A1) | fall_transition | 0.2 | 0.012 | 2.975 | 3.004 | -1.0% | 0.446 | pass |
| sky130_fd_sc_hdll__mux2_1 | S-X@(A0&!A1) | rise_transition | 0.2 | 0.012 | 4.372 | 4.511 | -3.2% | 0.656 | pass |
| sky130_fd_sc_hdll__xor2_1 | A-X@(!B) | cell_fall | 0.2 | 0.008 | 4.996 | 5.137 | -2.8% | 0.749 | pass |
| sky130_fd_sc_hdll__xor2_1 | A-X@(!B) | cell_rise | 0.2 | 0.008 | 6.251 | 6.409 | -2.5% | 0.938 | pass |
| sky130_fd_sc_hdll__xor2_1 | A-X@(!B) | fall_transition | 0.2 | 0.008 | 2.409 | 2.504 | -3.9% | 0.361 | pass |
| sky130_fd_sc_hdll__xor2_1 | A-X@(!B) | rise_transition | 0.2 | 0.008 | 5.228 | 5.319 | -1.7% | 0.784 | pass |
| sky130_fd_sc_hdll__xor2_1 | A-X@(B) | cell_fall | 0.2 | 0.008 | 5.342 | 5.305 | +0.7% | 0.801 | pass |
| sky130_fd_sc_hdll__xor2_1 | A-X@(B) | cell_rise | 0.2 | 0.008 | 4.811 | 4.909 | -2.0% | 0.722 | pass |
| sky130_fd_sc_hdll__xor2_1 | A-X@(B) | fall_transition | 0.2 | 0.008 | 3.278 | 3.241 | +1.1% | 0.492 | pass |
| sky130_fd_sc_hdll__xor2_1 | A-X@(B) | rise_transition | 0.2 | 0.008 | 5.805 | 5.939 | -2.3% | 0.871 | pass |
| sky130_fd_sc_hdll__xor2_1 | B-X@(!A) | cell_fall | 0.2 | 0.008 | 4.913 | 5.026 | -2.3% | 0.737 | pass |
| sky130_fd_sc_hdll__xor2_1 | B-X@(!A) | cell_rise | 0.2 | 0.008 | 6.916 | 6.976 | -0.9% | 1.037 | pass |
| sky130_fd_sc_hdll__xor2_1 | B-X@(!A) | fall_transition | 0.2 | 0.008 | 2.412 | 2.505 | -3.9% | 0.362 | pass |
| sky130_fd_sc_hdll__xor2_1 | B-X@(!A) | rise_transition | 0.2 | 0.008 | 5.810 | 5.941 | -2.3% | 0.871 | pass |
| sky130_fd_sc_hdll__xor2_1 | B-X@(A) | cell_fall | 0.2 | 0.008 | 5.019 | 4.981 | +0.7% | 0.753 | pass |
| sky130_fd_sc_hdll__xor2_1 | B-X@(A) | cell_rise | 0.2 | 0.008 | 4.371 | 4.421 | -1.1% | 0.656 | pass |
| sky130_fd_sc_hdll__xor2_1 | B-X@(A) | fall_transition | 0.2 | 0.008 | 2.375 | 2.360 | +0.6% | 0.356 | pass |
| sky130_fd_sc_hdll__xor2_1 | B-X@(A) | rise_transition | 0.2 | 0.008 | 5.227 | 5.317 | -1.7% | 0.784 | pass |

## Left out of the written library

No sigma table is left out.
