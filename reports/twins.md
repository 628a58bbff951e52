<!-- Written by python3 -m clover_sigma twins from the unfiltered libraries of run main-20261221-0856; do not edit -->
# Twin cells

Each cell of sky130_fd_sc_hd is compared with its twin in sky130_fd_sc_hdll, table by table, at every point of the sky130_fd_sc_hd sigma grid that lies inside the sky130_fd_sc_hdll grid. Where a grid point of one is not a point of the other, the sky130_fd_sc_hdll sigma is its bilinear lookup there, as OpenSTA reads it. Where sky130_fd_sc_hdll splits one of our arc classes into groups by when, the sigma at each point is that of its group with the greatest nominal delay, which is what a single group writes. The figures are from the unfiltered libraries of run main-20261221-0856.

## Grids

| cell | input transitions | loads | points compared | points outside the other grid |
|---|---|---|---|---|
| clkinv_4 | agree | differ | 121 | 11 |
| nand3_2 | agree | differ | 100 | 10 |
| a21oi_1 | agree | differ | 121 | 22 |
| mux2_1 | agree | differ | 81 | 9 |
| xor2_1 | agree | differ | 121 | 22 |

## Sigma of sky130_fd_sc_hdll over sky130_fd_sc_hd

Medians over the points compared, with the least and greatest ratio of the four tables.

| cell | arc | cell_rise | cell_fall | rise_transition | fall_transition | least | greatest |
|---|---|---|---|---|---|---|---|
| clkinv_4 | A-Y | 0.83 | 0.82 | 1.42 | 1.33 | 0.10 | 16.92 |
| nand3_2 | A-Y | 1.03 | 0.88 | 1.42 | 1.34 | 0.31 | 3.39 |
| nand3_2 | B-Y | 1.04 | 0.86 | 1.43 | 1.34 | 0.54 | 2.68 |
| nand3_2 | C-Y | 1.04 | 0.84 | 1.43 | 1.35 | 0.59 | 2.53 |
| a21oi_1 | A1-Y | 1.01 | 0.79 | 1.47 | 1.34 | 0.15 | 6.12 |
| a21oi_1 | A2-Y | 1.03 | 0.79 | 1.47 | 1.36 | 0.73 | 2.20 |
| a21oi_1 | B1-Y | 1.08 | 0.77 | 1.47 | 1.29 | 0.61 | 3.32 |
| mux2_1 | A0-X | 0.80 | 1.08 | 1.42 | 1.38 | 0.75 | 2.45 |
| mux2_1 | A1-X | 0.81 | 1.10 | 1.44 | 1.39 | 0.74 | 3.39 |
| mux2_1 | S-X[positive_unate] | 0.81 | 1.07 | 1.42 | 1.44 | 0.77 | 2.01 |
| mux2_1 | S-X[negative_unate] | 0.97 | 0.90 | 1.42 | 1.39 | 0.73 | 1.82 |
| xor2_1 | A-X[positive_unate] | 0.86 | 1.04 | 1.50 | 1.40 | 0.22 | 2.37 |
| xor2_1 | A-X[negative_unate] | 1.05 | 0.79 | 1.53 | 1.40 | 0.73 | 2.29 |
| xor2_1 | B-X[positive_unate] | 0.89 | 1.07 | 1.51 | 1.39 | 0.53 | 3.21 |
| xor2_1 | B-X[negative_unate] | 1.04 | 0.79 | 1.52 | 1.35 | 0.11 | 10.26 |

Over all 6368 entries the median ratio is 1.12.

![sky130_fd_sc_hdll over sky130_fd_sc_hd sigma](twins.png)
