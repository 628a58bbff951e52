<!-- Written by python3 -m clover_sigma twins from the unfiltered libraries of run main-20261220-1650; do not edit -->
# Twin cells

Each cell of sky130_fd_sc_hd is compared with its twin in sky130_fd_sc_hdll, table by table, at every point of the sky130_fd_sc_hd sigma grid that lies inside the sky130_fd_sc_hdll grid. Where a grid point of one is not a point of the other, the sky130_fd_sc_hdll sigma is its bilinear lookup there, as OpenSTA reads it. Where sky130_fd_sc_hdll splits one of our arc classes into groups by when, the sigma at each point is that of its group with the greatest nominal delay, which is what a single group writes. The figures are from the unfiltered libraries of run main-20261220-1650.

## Not compared

- mux2_1 is not built in sky130_fd_sc_hd yet (signoff/pending)

## Grids

| cell | input transitions | loads | points compared | points outside the other grid |
|---|---|---|---|---|
| clkinv_4 | agree | differ | 132 | 11 |
| nand3_2 | agree | differ | 144 | 12 |
| a21oi_1 | agree | differ | 156 | 24 |
| xor2_1 | agree | differ | 110 | 20 |

## Sigma of sky130_fd_sc_hdll over sky130_fd_sc_hd

Medians over the points compared, with the least and greatest ratio of the four tables.

| cell | arc | cell_rise | cell_fall | rise_transition | fall_transition | least | greatest |
|---|---|---|---|---|---|---|---|
| clkinv_4 | A-Y | 0.80 | 0.81 | 1.42 | 1.33 | 0.10 | 16.97 |
| nand3_2 | A-Y | 1.04 | 0.90 | 1.42 | 1.34 | 0.31 | 8.17 |
| nand3_2 | B-Y | 1.06 | 0.87 | 1.43 | 1.34 | 0.54 | 2.68 |
| nand3_2 | C-Y | 1.07 | 0.86 | 1.43 | 1.35 | 0.59 | 2.53 |
| a21oi_1 | A1-Y | 0.95 | 0.78 | 1.47 | 1.32 | 0.10 | 11.22 |
| a21oi_1 | A2-Y | 0.99 | 0.78 | 1.47 | 1.36 | 0.51 | 2.20 |
| a21oi_1 | B1-Y | 1.06 | 0.77 | 1.47 | 1.17 | 0.61 | 3.38 |
| xor2_1 | A-X[positive_unate] | 0.83 | 1.02 | 1.50 | 1.40 | 0.24 | 2.61 |
| xor2_1 | A-X[negative_unate] | 1.03 | 0.78 | 1.53 | 1.39 | 0.50 | 2.65 |
| xor2_1 | B-X[positive_unate] | 0.87 | 1.03 | 1.51 | 1.39 | 0.52 | 3.21 |
| xor2_1 | B-X[negative_unate] | 0.99 | 0.79 | 1.52 | 1.34 | 0.06 | 12.54 |

Over all 5888 entries the median ratio is 1.08.

![sky130_fd_sc_hdll over sky130_fd_sc_hd sigma](twins.png)
