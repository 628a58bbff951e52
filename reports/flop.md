<!-- Written by python3 -m clover_sigma flop-report from the unfiltered libraries of run constraints-20261222-2058, main-20261221-2135; do not edit -->
# Flops against the kit

Our dfrtp_1 tables, of the run named under each cell, against the kit's own tables at tt_025C_1v80, each of our tables read at the kit's points. A delay or slew error is of the kit's entry. A constraint error is given as a difference, because many constraints lie near zero, and also of the kit's entry where that is 20 ps or more. Constraint rows list the values by related-pin transition (rows) and constrained-pin transition (columns). The kit's tables come from another netlist than our extracted one, so they are no reference for accuracy, and these figures are no gate.

## sky130_fd_sc_hd__dfrtp_1

Tables of run main-20261221-flop2, constraint tables of run constraints-20261222-2058.

| tables | entries | median error | largest error |
|---|---|---|---|
| delays | 147 | 3.3% | 20.3% |
| slews | 147 | 6.8% | 24.1% |
| constraints | 63 | 21.2 ps | 120.1 ps |
| constraints of 20 ps or more | 61 | 9.9% | 322.7% |

| group | table | our index | ours at the kit's points (ns) | kit (ns) |
|---|---|---|---|---|
| CLK-CLK<min_pulse_width> | rise_constraint | 12 | 0.159, 0.834, 2.501 | 0.154, 0.833, 2.500 |
| CLK-CLK<min_pulse_width> | fall_constraint | 12 | 0.237, 0.834, 2.501 | 0.210, 0.833, 2.500 |
| CLK-D<setup_rising> | rise_constraint | 14 x 10 | 0.076, 0.190, 0.267; 0.002, 0.106, 0.169; -0.004, 0.095, 0.152 | 0.057, 0.171, 0.246; -0.016, 0.085, 0.148; -0.048, 0.048, 0.105 |
| CLK-D<setup_rising> | fall_constraint | 14 x 10 | 0.113, 0.335, 0.669; 0.010, 0.226, 0.552; -0.057, 0.155, 0.477 | 0.107, 0.321, 0.628; -0.005, 0.203, 0.503; -0.091, 0.113, 0.408 |
| CLK-D<hold_rising> | rise_constraint | 16 x 11 | -0.037, -0.138, -0.188; 0.021, -0.075, -0.121; 0.025, -0.068, -0.114 | -0.032, -0.135, -0.187; 0.034, -0.063, -0.113; 0.060, -0.033, -0.083 |
| CLK-D<hold_rising> | fall_constraint | 16 x 11 | -0.027, -0.224, -0.464; 0.077, -0.125, -0.397; 0.139, -0.060, -0.336 | -0.040, -0.239, -0.496; 0.072, -0.126, -0.391; 0.151, -0.043, -0.309 |
| CLK-RESET_B<recovery_rising> | rise_constraint | 12 x 11 | -0.202, -0.065, 0.264; -0.343, -0.223, 0.054; -0.446, -0.335, -0.084 | -0.229, -0.101, 0.169; -0.378, -0.260, -0.024; -0.503, -0.393, -0.176 |
| CLK-RESET_B<removal_rising> | rise_constraint | 4 x 4 | 0.277, 0.422, 0.699; 0.403, 0.545, 0.816; 0.499, 0.636, 0.899 | 0.301, 0.436, 0.703; 0.435, 0.568, 0.829; 0.555, 0.684, 0.937 |
| RESET_B-RESET_B<min_pulse_width> | fall_constraint | 6 | 0.301, 0.834, 2.501 | 0.181, 0.833, 2.500 |

## sky130_fd_sc_hdll__dfrtp_1

Tables of run main-20261221-flop2, constraint tables of run constraints-20261222-2058.

| tables | entries | median error | largest error |
|---|---|---|---|
| delays | 294 | 2.0% | 20.2% |
| slews | 294 | 2.9% | 23.1% |
| constraints | 63 | 16.2 ps | 75.2 ps |
| constraints of 20 ps or more | 62 | 8.1% | 182.4% |

| group | table | our index | ours at the kit's points (ns) | kit (ns) |
|---|---|---|---|---|
| CLK-CLK<min_pulse_width> | rise_constraint | 11 | 0.170, 0.626, 1.876 | 0.128, 0.627, 1.877 |
| CLK-CLK<min_pulse_width> | fall_constraint | 11 | 0.265, 0.626, 1.876 | 0.232, 0.627, 1.877 |
| CLK-D<setup_rising> | rise_constraint | 10 x 7 | 0.090, 0.186, 0.268; 0.014, 0.106, 0.177; 0.001, 0.088, 0.154 | 0.063, 0.161, 0.243; -0.001, 0.090, 0.158; -0.030, 0.056, 0.119 |
| CLK-D<setup_rising> | fall_constraint | 10 x 7 | 0.119, 0.295, 0.598; 0.033, 0.206, 0.501; -0.035, 0.137, 0.425 | 0.116, 0.287, 0.570; 0.024, 0.191, 0.467; -0.054, 0.112, 0.382 |
| CLK-D<hold_rising> | rise_constraint | 10 x 9 | -0.041, -0.130, -0.191; 0.012, -0.073, -0.128; 0.024, -0.058, -0.113 | -0.036, -0.125, -0.186; 0.022, -0.064, -0.120; 0.046, -0.036, -0.093 |
| CLK-D<hold_rising> | fall_constraint | 10 x 9 | -0.028, -0.192, -0.424; 0.061, -0.105, -0.353; 0.128, -0.038, -0.288 | -0.043, -0.208, -0.451; 0.049, -0.115, -0.358; 0.124, -0.038, -0.281 |
| CLK-RESET_B<recovery_rising> | rise_constraint | 9 x 7 | -0.222, -0.125, 0.116; -0.342, -0.253, -0.042; -0.442, -0.358, -0.165 | -0.246, -0.150, 0.041; -0.368, -0.278, -0.102; -0.482, -0.396, -0.232 |
| CLK-RESET_B<removal_rising> | rise_constraint | 3 x 4 | 0.307, 0.408, 0.651; 0.412, 0.513, 0.752; 0.504, 0.603, 0.837 | 0.322, 0.417, 0.648; 0.432, 0.527, 0.754; 0.537, 0.631, 0.853 |
| RESET_B-RESET_B<min_pulse_width> | fall_constraint | 8 | 0.335, 0.626, 1.876 | 0.330, 0.627, 1.877 |

## Constraints between their points

Run constraint-check-20261222-2156 bisected each released constraint table directly at two points that no bisection of the table ran, one in the first and one in the last interval of the kit's index, with a quarter of the table's step. The bound is 5% of the direct value or 2 ps, whichever is larger, and a table below the direct value is optimistic.

| cell | group | table | transitions (ns) | table (ps) | direct (ps) | error (ps) | bound (ps) |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 | CLK-CLK<min_pulse_width> | rise_constraint | 0.25 | 417.67 | 417.67 | -0.00 | 20.88 |
| sky130_fd_sc_hd__dfrtp_1 | CLK-CLK<min_pulse_width> | rise_constraint | 1.03 | 1717.67 | 1717.67 | -0.00 | 85.88 |
| sky130_fd_sc_hd__dfrtp_1 | CLK-CLK<min_pulse_width> | fall_constraint | 0.25 | 417.67 | 417.67 | -0.00 | 20.88 |
| sky130_fd_sc_hd__dfrtp_1 | CLK-CLK<min_pulse_width> | fall_constraint | 1.03 | 1717.67 | 1717.67 | -0.00 | 85.88 |
| sky130_fd_sc_hd__dfrtp_1 | CLK-D<setup_rising> | rise_constraint | 0.258 / 0.251 | 86.50 | 86.33 | +0.17 | 4.32 |
| sky130_fd_sc_hd__dfrtp_1 | CLK-D<setup_rising> | rise_constraint | 1.03 / 0.97 | 130.38 | 130.36 | +0.02 | 6.52 |
| sky130_fd_sc_hd__dfrtp_1 | CLK-D<setup_rising> | fall_constraint | 0.258 / 0.251 | 156.13 | 155.99 | +0.14 | 7.80 |
| sky130_fd_sc_hd__dfrtp_1 | CLK-D<setup_rising> | fall_constraint | 1.03 / 0.97 | 344.06 | 344.13 | -0.07 | 17.21 |
| sky130_fd_sc_hd__dfrtp_1 | CLK-D<hold_rising> | rise_constraint | 0.258 / 0.251 | -57.79 | -58.01 | +0.23 | 2.90 |
| sky130_fd_sc_hd__dfrtp_1 | CLK-D<hold_rising> | rise_constraint | 1.03 / 0.97 | -95.65 | -95.93 | +0.28 | 4.80 |
| sky130_fd_sc_hd__dfrtp_1 | CLK-D<hold_rising> | fall_constraint | 0.258 / 0.251 | -66.33 | -66.56 | +0.23 | 3.33 |
| sky130_fd_sc_hd__dfrtp_1 | CLK-D<hold_rising> | fall_constraint | 1.03 / 0.97 | -222.85 | -223.19 | +0.34 | 11.16 |
| sky130_fd_sc_hd__dfrtp_1 | CLK-RESET_B<recovery_rising> | rise_constraint | 0.258 / 0.251 | -232.66 | -232.73 | +0.06 | 11.64 |
| sky130_fd_sc_hd__dfrtp_1 | CLK-RESET_B<recovery_rising> | rise_constraint | 1.03 / 0.97 | -174.67 | -175.20 | +0.53 | 8.76 |
| sky130_fd_sc_hd__dfrtp_1 | CLK-RESET_B<removal_rising> | rise_constraint | 0.258 / 0.251 | 426.16 | 415.24 | +10.92 | 20.76 |
| sky130_fd_sc_hd__dfrtp_1 | CLK-RESET_B<removal_rising> | rise_constraint | 1.03 / 0.97 | 728.35 | 740.02 | -11.67 | 37.00 |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B-RESET_B<min_pulse_width> | fall_constraint | 0.25 | 448.33 | 448.24 | +0.09 | 22.41 |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B-RESET_B<min_pulse_width> | fall_constraint | 1.03 | 1717.67 | 1717.67 | -0.00 | 85.88 |
| sky130_fd_sc_hdll__dfrtp_1 | CLK-CLK<min_pulse_width> | rise_constraint | 0.25 | 313.50 | 313.50 | -0.00 | 15.68 |
| sky130_fd_sc_hdll__dfrtp_1 | CLK-CLK<min_pulse_width> | rise_constraint | 1.03 | 1288.50 | 1288.50 | -0.00 | 64.43 |
| sky130_fd_sc_hdll__dfrtp_1 | CLK-CLK<min_pulse_width> | fall_constraint | 0.25 | 346.40 | 346.13 | +0.27 | 17.31 |
| sky130_fd_sc_hdll__dfrtp_1 | CLK-CLK<min_pulse_width> | fall_constraint | 1.03 | 1288.50 | 1288.50 | -0.00 | 64.43 |
| sky130_fd_sc_hdll__dfrtp_1 | CLK-D<setup_rising> | rise_constraint | 0.258 / 0.251 | 89.94 | 89.77 | +0.17 | 4.49 |
| sky130_fd_sc_hdll__dfrtp_1 | CLK-D<setup_rising> | rise_constraint | 1.03 / 0.97 | 129.41 | 129.75 | -0.33 | 6.49 |
| sky130_fd_sc_hdll__dfrtp_1 | CLK-D<setup_rising> | fall_constraint | 0.258 / 0.251 | 149.89 | 149.73 | +0.16 | 7.49 |
| sky130_fd_sc_hdll__dfrtp_1 | CLK-D<setup_rising> | fall_constraint | 1.03 / 0.97 | 307.26 | 307.66 | -0.40 | 15.38 |
| sky130_fd_sc_hdll__dfrtp_1 | CLK-D<hold_rising> | rise_constraint | 0.258 / 0.251 | -56.87 | -57.10 | +0.23 | 2.85 |
| sky130_fd_sc_hdll__dfrtp_1 | CLK-D<hold_rising> | rise_constraint | 1.03 / 0.97 | -93.15 | -93.34 | +0.19 | 4.67 |
| sky130_fd_sc_hdll__dfrtp_1 | CLK-D<hold_rising> | fall_constraint | 0.258 / 0.251 | -56.66 | -56.87 | +0.21 | 2.84 |
| sky130_fd_sc_hdll__dfrtp_1 | CLK-D<hold_rising> | fall_constraint | 1.03 / 0.97 | -189.17 | -189.39 | +0.22 | 9.47 |
| sky130_fd_sc_hdll__dfrtp_1 | CLK-RESET_B<recovery_rising> | rise_constraint | 0.258 / 0.251 | -248.50 | -248.67 | +0.17 | 12.43 |
| sky130_fd_sc_hdll__dfrtp_1 | CLK-RESET_B<recovery_rising> | rise_constraint | 1.03 / 0.97 | -227.77 | -228.53 | +0.76 | 11.43 |
| sky130_fd_sc_hdll__dfrtp_1 | CLK-RESET_B<removal_rising> | rise_constraint | 0.258 / 0.251 | 397.49 | 406.69 | -9.21 | 20.33 |
| sky130_fd_sc_hdll__dfrtp_1 | CLK-RESET_B<removal_rising> | rise_constraint | 1.03 / 0.97 | 671.84 | 688.52 | -16.68 | 34.43 |
| sky130_fd_sc_hdll__dfrtp_1 | RESET_B-RESET_B<min_pulse_width> | fall_constraint | 0.25 | 441.09 | 440.53 | +0.56 | 22.03 |
| sky130_fd_sc_hdll__dfrtp_1 | RESET_B-RESET_B<min_pulse_width> | fall_constraint | 1.03 | 1288.50 | 1288.50 | -0.00 | 64.43 |

## Sigma

Run main-20261221-flop2 filled the sigma tables of the clocked and clear groups by the sensitivity route on the sigma index, and ran 200 Monte Carlo samples (seed A) on the 3 x 3 subgrid beside it. Each point runs the side state whose nominal delay is written there. The route is the reference of the refinement, Monte Carlo is reported and not gated here.

| cell | sigma index | route points | sigma (ps) | route against Monte Carlo, median | greatest |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 | 18 x 18 | 577 | 0.75 to 83.57 | 5.1% | 18.4% |

sky130_fd_sc_hdll__dfrtp_1 carries no sigma yet (signoff/pending).

The special nfet's law is an effective one, because its mismatch also moves voff and toxe. Run validation-main-20261221-1414 gives the residual of the route against Monte Carlo at the validation points of the flops with sigma that hold that device (sky130_fd_sc_hd__dfrtp_1).

| cell | arc | table | input transition | load | route (ps) | Monte Carlo (ps) | residual |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 | CLK-Q<rising_edge> | cell_rise | 0.1 | 0.006 | 13.214 | 13.913 | -5.0% |
| sky130_fd_sc_hd__dfrtp_1 | CLK-Q<rising_edge> | cell_fall | 0.1 | 0.006 | 10.525 | 10.638 | -1.1% |
| sky130_fd_sc_hd__dfrtp_1 | CLK-Q<rising_edge> | rise_transition | 0.1 | 0.006 | 1.657 | 1.678 | -1.2% |
| sky130_fd_sc_hd__dfrtp_1 | CLK-Q<rising_edge> | fall_transition | 0.1 | 0.006 | 1.293 | 1.285 | +0.6% |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B-Q<clear> | cell_fall | 0.1 | 0.006 | 7.868 | 7.466 | +5.4% |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B-Q<clear> | fall_transition | 0.1 | 0.006 | 1.828 | 1.691 | +8.1% |
