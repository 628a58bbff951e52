<!-- Written by python3 -m clover_sigma twins from the unfiltered libraries of run main-20261221-2135; do not edit -->
# Twin cells

Each cell of sky130_fd_sc_hd is compared with its twin in sky130_fd_sc_hdll, table by table, at every point of the sky130_fd_sc_hd sigma grid that lies inside the sky130_fd_sc_hdll grid. Where a grid point of one is not a point of the other, the sky130_fd_sc_hdll sigma is its bilinear lookup there, as OpenSTA reads it. Where sky130_fd_sc_hdll splits one of our arc classes into groups by when, the sigma at each point is that of its group with the greatest nominal delay, which is what a single group writes. The figures are from the unfiltered libraries of run main-20261221-2135.

## Grids

| cell | input transitions | loads | points compared | points outside the other grid |
|---|---|---|---|---|
| clkinv_4 | agree | differ | 1353 | 41 |
| nand3_2 | agree | differ | 240 | 16 |
| a21oi_1 | agree | differ | 289 | 51 |
| mux2_1 | agree | differ | 132 | 11 |
| xor2_1 | agree | differ | 256 | 48 |

## Sigma of sky130_fd_sc_hdll over sky130_fd_sc_hd

Medians over the points compared, with the least and greatest ratio of the four tables.

| cell | arc | cell_rise | cell_fall | rise_transition | fall_transition | least | greatest |
|---|---|---|---|---|---|---|---|
| clkinv_4 | A-Y | 0.78 | 0.79 | 1.42 | 1.33 | 0.04 | 16.92 |
| nand3_2 | A-Y | 1.02 | 0.84 | 1.42 | 1.34 | 0.31 | 9.42 |
| nand3_2 | B-Y | 1.04 | 0.82 | 1.43 | 1.34 | 0.53 | 2.69 |
| nand3_2 | C-Y | 1.04 | 0.82 | 1.43 | 1.36 | 0.58 | 2.70 |
| a21oi_1 | A1-Y | 0.98 | 0.78 | 1.49 | 1.34 | 0.07 | 6.42 |
| a21oi_1 | A2-Y | 1.00 | 0.78 | 1.48 | 1.39 | 0.73 | 2.20 |
| a21oi_1 | B1-Y | 1.06 | 0.77 | 1.47 | 1.12 | 0.61 | 3.44 |
| mux2_1 | A0-X | 0.78 | 1.06 | 1.43 | 1.38 | 0.75 | 2.44 |
| mux2_1 | A1-X | 0.78 | 1.10 | 1.48 | 1.38 | 0.74 | 3.38 |
| mux2_1 | S-X[positive_unate] | 0.79 | 1.05 | 1.42 | 1.44 | 0.73 | 2.00 |
| mux2_1 | S-X[negative_unate] | 0.92 | 0.87 | 1.42 | 1.39 | 0.73 | 1.82 |
| xor2_1 | A-X[positive_unate] | 0.83 | 0.94 | 1.49 | 1.40 | 0.22 | 3.08 |
| xor2_1 | A-X[negative_unate] | 1.00 | 0.78 | 1.54 | 1.40 | 0.73 | 2.29 |
| xor2_1 | B-X[positive_unate] | 0.86 | 0.94 | 1.51 | 1.39 | 0.51 | 3.54 |
| xor2_1 | B-X[negative_unate] | 0.98 | 0.78 | 1.54 | 1.34 | 0.11 | 10.26 |

Over all 17968 entries the median ratio is 1.07.

![sky130_fd_sc_hdll over sky130_fd_sc_hd sigma](twins.png)
