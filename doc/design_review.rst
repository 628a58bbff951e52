Design review
=============

Each row is a finding of the design review of the first release, with the fix that the design took and the
test or run that covers it in this repository. A row whose part is not built yet names its row in
signoff/pending. Rows 12 to 15 are the cases of the second design review, and rows L1 to L5 those of the review
of the revised pair measurement.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 28 33

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - The sensitivity route on all 12 cells does not fit CI's 60 minutes on 2 cores.
     - high
     - CI rebuilds a named sample (clkinv_4 and nand3_2 of each library). Stage counts are held in config/budget.toml.
     - tests/test_budget.py computes the counts of the built stages from config and the kit headers. CPU time per stage is in reports/benchmark.md. The cells outside the sample are taken from the committed library and held at one grid point (row 13).
   * - 2
     - Validation at three points of every table fails an exact library by chance, and fixed seeds make the miss permanent.
     - high
     - Gated list chosen for a family-wise chance of at most 1%, deep validation in ``make full``.
     - ``python3 -m clover_sigma validate`` prints the family-wise chance over its list and stops the build above 1%, and tests/test_validate.py holds the chi-square and chance computations to hand values. The linear-sum and rise-fall faults fail the gate on a value. The deep validation of ``make full`` is not built yet (clover-sigma:deep-validation).
   * - 3
     - libngspice keeps every circuit, and every FET instance holds all 48 size bins, so workers grow to gigabytes.
     - high
     - ``destroy all`` and ``remcirc`` after every deck, only the measured vectors saved, workers replaced after a fixed count of decks, a run-time model copy with only the bins in use.
     - tests/test_engine.py holds memory flat over ten loads of a 50-copy deck, and holds the inlined and the pruned sections equal to the ``.lib`` statement for every cell under tt and tt_mm. Load time and memory are in reports/benchmark.md.
   * - 4
     - A root-sum-square of stage sigmas misses the ring by about 25% because a slower edge slows the next stage.
     - high
     - Own path sum with the next stage's slope and full delay-transition correlation, now the kit's path sum (R6). The device-level sum, which keeps only the correlations that devices share, is gated beside it (R1).
     - tests/test_ring_chain.py moves each device of the third stage of a transistor-level chain of six clkinv_4 by its sigma, up and down, and holds the chain's change to the device-level term within 5% (2.3% at most). The ring gates on four rings (rows V0 and R1).
   * - 5
     - Yosys cannot map onto the six cells with ``abc -liberty``.
     - high
     - ``abc -g``, a techmap file, and ``dfflibmap``.
     - ``python3 -m clover_sigma mapping`` maps synth/counter.v onto both written libraries in CI, and fails on any cell outside the library in the netlist or in ``stat -liberty``. tests/test_mapping.py holds a made-up netlist with one cell from outside the library to a failure, one of library cells only to a pass, and an empty or unreadable netlist to a failure. OpenSTA reads the netlist and an SDF file written from it with no warning, and a log with one warning fails.
   * - 6
     - A planted fault that makes the miss rule drop an arc, or that crashes ngspice, is caught by no value.
     - medium
     - Gates fail on any miss not already committed in signoff/pending. The switch fault runs the tt section.
     - The four planted faults stand in both signoff configurations and each fails a gate on a value: the mismatch switch (one pair deck under the tt section) and the 1/(W L) law fail the held-out gate, and the linear sum and the swapped rise and fall fail the validation gate. The gates fail on every miss that signoff/pending does not list, and the writer leaves out the listed arcs' sigma groups (tests/test_pending.py).
   * - 7
     - A dropped ring arc stops both ring gates.
     - medium
     - Ring gates run on the library as built, before anything is left out.
     - The ring gates read the committed unfiltered libraries and print each listed miss that a ring uses. The mixed rings run through several listed arcs (V3).
   * - 8
     - A law fitted without the cells' own sizes biases the LVF at exactly those devices.
     - medium
     - The written law is fitted on every size. The held-out refit is the gate only.
     - The written law is fitted on every size, with 1000 pairs at each of the cells' sizes. reports/mismatch-law.md gives it against the pair data at every size, and the held-out refit is the gate only.
   * - 9
     - An additive law form can absorb the 1/(W·L) fault.
     - medium
     - Area exponent fixed at one half, product correction in 1/L, 1/W and 1/(W·L).
     - The area-scaling fault (tests/faults/area_scaling.patch) refits from the cached pair data. On the pair data of run pairs-main-20261220-0521 it missed 9 of the 13 held-out sizes, by -30.1% to +45.0%, and ``signoff run --only faults`` counts it caught in both configurations. tests/test_pelgrom.py shows that 1/(W L) data fitted with the fixed exponent misses the held-out sizes.
   * - 10
     - OpenSTA's POCV delay column includes the quantile, and switching modes in one process crashes OpenSTA 3.1.0.
     - low
     - Nominal timing in a plain sta process, POCV in its own process, only its sigma column read.
     - tests/test_pocv.py runs one POCV sta process at quantile 0 and one at quantile 1 for each edge of sky130_fd_sc_hd__clkinv_4, off the grid in both axes, and requires the difference of the arrivals to equal our bilinear lookup of the written sigma, and the quantile-0 arrival our nominal lookup. In these runs OpenSTA 3.1 did not abort, with ``sta::set_pocv_mode normal`` given right after ``link_design``. While the Liberty writer's tests were written, ``sta::set_pocv_mode normal`` followed by ``report_checks`` had aborted on the shipped hd library cut down to two cells. tests/test_ring_sta.py holds POCV's path sigma of each start of both hd rings to the root-sum-square of our lookups at OpenSTA's slews (R4).
   * - 11
     - The special nfet's effective threshold law depends on the pair bias.
     - low
     - Pair bias in strong inversion, residual reported in the hd dfrtp_1 validation.
     - The pairs are biased 0.2 V above their threshold. reports/mismatch-law.md calls the special nfet's law an effective one. hd dfrtp_1 is on the validation list with 1000 samples, and the validation gate prints its residual on rows of their own, which reports/flop.md shows. In run validation-main-20261221-1414 the route lay -5.0% (CLK to Q cell_rise) to +8.1% (RESET_B to Q fall_transition) from Monte Carlo at (0.1 ns, 0.006 pF), inside the gate. The hdll flop's sigma is not built yet (clover-sigma:dfrtp_1-sigma).
   * - 12
     - Ring sigma sum treats a cell's rise and fall delays as independent, though the same threshold shifts set both. A device with sensitivities 1.0 and -0.1 contributes 0.9 sigma to the period, not 1.005.
     - high
     - The ring's path sum adds each device's signed rise and fall sensitivities, slew terms included, before squaring, and sums the variances over devices. It is tested on a ring as well as on the chain.
     - The device-level sum adds each device's terms over every stage-edge it touches before squaring (doc/design.rst). tests/test_ring_units.py holds a made-up case, whose sum its comment works out, in which one device speeds one stage-edge and slows the next, and holds the sum below the unsigned one. Run threshold-shift-20261219 shows the case (see below).
   * - 13
     - CI compares the sigma tables of cells outside its sample with themselves, so stale LVF passes.
     - high
     - CI recomputes sigma at one fixed interior grid point of every arc of every cell and compares it with the committed entry.
     - For clkinv_4 and nand3_2, the CI sample, CI recomputes the sensitivity route at the 3 x 3 subgrid of every arc and requires each committed entry within a relative 1e-6 before it writes the committed tables. a21oi_1, mux2_1 and xor2_1 are taken from the committed library, and CI recomputes the route at the kit index (4, 4) of every arc and stops on an entry more than 2% off. tests/test_committed_cells.py holds the 2% bound on both sides and a missing committed cell.
   * - 14
     - The 1 ps floor lets large relative sigma errors pass wherever sigma is below 6.7 ps, and an entry of zero passes below 1 ps.
     - high
     - One mid-table point per cell is also gated at 15% with no floor, on 1000 samples.
     - The mid-table gate (doc/design.rst) runs 1000 samples at one point inside the fourth interval of both axes of every built cell in ``make lib``, and CI reruns the first deck of each cell of its sample and judges the committed figures. tests/test_midtable.py holds the bound at 14.9% and 15.1%, a zero entry and garbled samples. Run midtable-main-20261221-0601 judged 136 tables of every built cell and found one miss, hdll clkinv_4 fall_transition at (0.2 ns, 0.03 pF), 18.0% high (1.216 against 0.997 ps). After the second round of sigma refinement, run midtable-main-20261221-1011 found none, with every figure between -6.2% and +7.1% of its entry.
   * - 15
     - Once a ring cell is left out for a miss, CI has no complete library to run the ring gates on.
     - medium
     - The main job also commits the unfiltered tables of the ring cells in a file marked as not for release, which CI's ring gates read.
     - ``make lib`` commits liberty/tt_025C_1v80/unfiltered, marked as not for release on its first line, and ``ring-check`` in ``make check`` reads it. tests/test_ring_command.py runs a ring through a planted listed miss and finds the miss named.
   * - 16
     - Constraint tables kept the kit's three points, so first-interval bends left hd CLK low pulse width 113 ps high and hold 6 ps optimistic.
     - high
     - Points join the index where a midpoint misses.
     - tests/test_constraint_check.py, run constraint-check-20261222-2156.

Review of the revised pair measurement
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 28 33

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - L1
     - A diode-connected pair read by its Vgs returns 0.77 to 0.91 of a delvto step at L = 0.15 um, so a law in those units sets the cells' sigma up to a quarter low.
     - high
     - Each device's threshold is the model's own vth at one operating point.
     - tests/test_readout.py moves delvto by 2 mV and by 3 sigma at every cell size and requires the read vth to move by the step within 1%, with the sign right for NMOS and PMOS.
   * - L2
     - A Vgs readout at |Vds| = 50 mV still returns 1.04 to 1.10 (nfet_01v8) and 0.82 to 0.87 (pfet_01v8_hvt) of a step.
     - high
     - As L1. The current readout is reported beside the law with its factor and not used.
     - tests/test_readout.py keeps the case of pfet_01v8_hvt at L = 0.15 um, whose current readout misses the step by more than 1%. reports/mismatch-law.md gives the factor at every size.
   * - L3
     - 4000 pairs at ten or more sizes plus fitting sizes come to about 244 decks, twice the stage's share.
     - medium
     - 1000 pairs at every size in four decks, sizes read from the netlists, one operating point a deck.
     - tests/test_budget.py computes the 140 pair decks from config and holds them to config/budget.toml. Run pairs-main-20261220-0521 ran them in 31 s on 8 workers.
   * - L4
     - A four-term fit over special_nfet_01v8's two bins is ill-conditioned.
     - low
     - Its law is the area term fitted at 0.36/0.15 and checked at 0.40/0.17 in its other bin.
     - The held-out gate's special nfet row (reports/mismatch-law.md).
   * - L5
     - An ``alter`` of delvto to the bare move shifts pfet_01v8_hvt at 1.0/0.15 by its nominal -14 mV as well.
     - medium
     - The move is added to the instance's own nominal delvto (``pelgrom.delvto_alter``).
     - tests/test_readout.py reads the nominal delvto of every cell size, holds pfet_01v8_hvt at 1.0/0.15 to -14 mV, and moves from it. tests/test_sensitivity_route.py holds the route's nominal copy to the nominal deck within 0.1%, and each device's up and down copies to straddle it, which an alter to the bare move would not.

Review of the third revision
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 28 33

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - V0
     - The plain sum of stage-edge LVF sigmas (POCV's figure) gave 24.9% low on a held-back hd ring of 13 clkinv_4, and a held-back hdll mixed ring drew 11% below the law's sum by chance.
     - high
     - The device-level sum is gated on an inverter ring and a mixed ring per library, with the paired slope within 0.95 to 1.05, and POCV's error is reported.
     - Run ring-main-20261221-0736: all four rings pass. The device-level sum lies between -3.4% and +8.4% of the Monte Carlo sigma of 500 rings and the paired slopes between 0.972 and 1.026 (reports/ring.md). CI reruns 20 committed decks of each ring.
   * - V1
     - Nothing said which cells a check covers nor which tables its figures judged, so a check that had not run could keep a cell out for good, or stale figures could pass.
     - high
     - ``[coverage]`` in config/project.toml names each gate's cells and tables, every gate's figures name the run of the tables that they judged, and ``release`` leaves out a covered cell without matching figures and names it. ``pending`` fails on a row that waives a built gate.
     - tests/test_release.py: a covered cell without figures, and one whose figures judged another run's tables, are left out of the written library and named, and a cell with matching figures is written. tests/test_pending_rules.py: a waiver row of a built gate fails, a miss row with its measured error passes, a row of a part not built yet passes.
   * - V2
     - The mapped counter's worst carry path cannot be launched alone, because the state that sensitises it toggles the lower flops on the same edge and an earlier side path sets the arrival. NAND2 mapped with two joined inputs switches two devices at once.
     - high
     - The testbench builds the reported path alone from the extracted cells, with side inputs tied to the values that OpenSTA's path implies and each path net loaded by copies of its fanout cells. NAND2 takes nand3_2 with its spare input tied high.
     - The timed-path gate of ``make check`` runs on both libraries for both launch edges. In run mapping-main-20261222-0502 OpenSTA lay between 0.44% and 2.52% above the transistor-level arrival (reports/mapping.md). tests/test_mapping.py: a side input that is not set fails with its pin and instance named, a netlist constant that contradicts every side state fails, and NAND2 maps to nand3_2 with C on the constant 1 and no two inputs on one net. tests/test_path_testbench.py: a flop that did not take its state and an endpoint that never switches fail with the node named.
   * - V3
     - A left-out arc would make the ring command print a POCV sigma of zero through that stage, and could change which path the mapping checks time.
     - medium
     - The ring command, the ring gates and the mapping checks read the unfiltered tables, name each listed miss, and print no LVF sigma figure through a stage without sigma.
     - tests/test_ring_command.py plants a listed miss on clkinv_4 A-Y and finds it named with neither the kit's path sum nor a POCV figure printed, and a ring without misses printing all four figures. The ring gates name the listed misses of run main-20261221-0601 that their rings use. tests/test_mapping.py plants a listed miss on the hd path's clkinv_4 A-Y and finds it named with no POCV sigma, and finds no POCV sigma on the hdll path, whose flop carries none. The mapping fails if the worst path on the unfiltered tables is not the one on the released library.
   * - V4
     - Sigma refinement stops after a fixed number of rounds, and nothing judges sigma between grid points afterwards.
     - medium
     - After the last round every known midpoint is judged again, and one still past the gates' 15% of the entry or 1 ps is a miss of its own, listed in signoff/pending with its measured error (``clover-sigma:sigma-refinement``), its arc's sigma left out. ``make lib`` fails on such a miss that no row lists.
     - tests/test_sigma_refine.py: a table that is bilinear but in one grid cell gets exactly that cell's midpoints, an entry just past the bound adds a point and one just inside adds none, and a table that still misses after the last round is listed by the gate, not written silently.
   * - V5
     - The ring command would print a period for a ring that cannot start.
     - medium
     - Every input other than the ring pin tied, the sense taken from the arc that the ties select, an even count of inverting stages refused, and a Monte Carlo ring with too few periods in its window failing with its seed.
     - tests/test_ring_command.py: an even count (four clkinv_4, and a buffer xor2_1 between two clkinv_4), an untied pin, a cell that the library lacks and a tie of a pin that the cell lacks each fail with the file and stage named. tests/test_ring_units.py: a ring that does not oscillate and a window short of whole periods fail with the deck and seed named.

Review of the fourth revision
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 28 33

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - W0
     - hd clkinv_4 fall_transition at the midpoint (1.5 ns, 0.298852 pF), 1000 Monte Carlo samples: 4.85 ps. The table, after two rounds of refinement, interpolated 6.215 ps there (+28%) and the route read 4.148 ps (-14.5%), because sigma bends sharply upward between 0.230 and 0.368 pF. hdll at (1.39384 ns, 0.216848 pF) gave 5.19 ps against 6.200 and 4.359 ps. The release left clkinv_4's sigma out in both libraries.
     - high
     - Refinement rounds go on inside the grid cells that still miss, up to six (``[sigma] refine_rounds``). The route reports its second-order terms per table.
     - tests/test_sigma_refine.py: a sigma surface that bends sharply inside one grid cell adds points there past the second round and stops within the count, and a surface with a step never converges and ends as a listed miss. Run main-20261221-2135: both clkinv_4 tables closed after five rounds with no midpoint past our bound, the midpoint now reads the route's 4.148 ps (hd) and 4.359 ps (hdll), and the validation, off-grid, mid-table and ring gates passed on them, so both arcs are back in the release. The cause of the bend is in the design notes (Tables and grid points).
   * - W4
     - The second-order report would use each device's own curvature only, while hd clkinv_4 falls through four nfet fingers in parallel, where the diagonal terms carry a quarter of the second-order variance.
     - medium
     - One deck on the 3 x 3 subgrid moves each group of fingers in parallel whole by +sigma and -sigma. The cross terms within a group follow from its second difference less its diagonal terms, taken as equal over the group. Cross terms between groups are named as not measured.
     - tests/test_second_order.py: on d = k / sum(exp(-x_i / v)) of four fingers the diagonal terms give a quarter of the exact second-order variance and the group move the whole, within 1e-4, and a quadratic delay matches tr((H S)^2) / 2 and its mean shift. Run main-20261221-2135: on hd clkinv_4 fall_transition at 1.5 ns the route with its second-order variance reads 2.408 ps against 2.470 ps of 200 Monte Carlo samples at 0.0005 pF (first order 1.968 ps), and 4.377 ps against 4.792 ps at 0.0198 pF (3.867 ps), and the group's cross terms add 7.53 ps² to 3.05 ps² of diagonal terms at 0.783 pF.

Review of the ring path sum
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 28 33

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - The slew-coupled sum with full delay-transition correlation gave 20% high on a held-back ring, and adding each stage's rise and fall first 28 to 51% high.
     - high
     - The device-level sum is gated. The coupled sum is gated as well, as the kit's path sum (R6), and the rise-plus-fall sum is reported with its error.
     - The ring gates on four rings hold both sums. The coupled sum carries a correlation that the devices do not always share, and its measured range on other rings is in the design notes (Ring oscillator).
   * - R2
     - The plain root-sum-square came close on one ring only because two errors cancelled.
     - high
     - The plain sum is POCV's figure, reported with its error, not gated.
     - reports/ring.md puts the plain sum, POCV's own figure, the plain sum at measured slews, the device-level sum and the Monte Carlo sigma side by side, with the measured stage-edge variances and the covariance handed on.
   * - R3
     - 1000 Monte Carlo rings in CI do not fit its budget.
     - high
     - ``make lib`` runs 2000 rings of each ring and commits them; CI reruns a fixed list of 20 decks of each ring and gates its fresh sums against the committed figures.
     - tests/test_budget.py computes the ring decks (84 in CI, 8004 in ``make lib``) and the route's copy-transients at the rings' points (2168) from config and holds them to config/budget.toml, and holds the rerun list to 20 fixed decks inside the committed rings.
   * - R4
     - OpenSTA propagates its own slews, so a lookup at measured slews cannot equal POCV's figure.
     - medium
     - The gated sum and the equality with OpenSTA both use OpenSTA's slews; the sum at measured slews is reported.
     - tests/test_ring_sta.py holds POCV's sigma of each start to our lookup at OpenSTA's slews within 3 fs, on both hd rings, and each OpenSTA stage-edge delay to our bilinear reading of the selected arc.
   * - R5
     - A law that missed nfet_01v8's size factor would halve the fall terms, and a chain test with a fixed step would still pass.
     - medium
     - The law is held at the cells' sizes by its held-out gate and readout test, and the ring gate compares with the kit's own Monte Carlo draws.
     - The held-out gate of the law and the ring gates both stand. The chain test moves each device by the law's own sigma, and the ring gate compares with rings drawn by the kit's tt_mm section.
   * - R6
     - The LVF path sum that users got, POCV's, was not gated and read the inverter rings 26 to 30% low.
     - high
     - The kit's path sum adds slope times transition sigma, gated at 10%.
     - tests/test_ring_lvf_sum.py, run ring-main-20261222-1712.

Case 12 in one short run
------------------------

Run threshold-shift-20261219 (``python3 tests/bench/threshold_shift.py``, section tt) moved the delvto of the
four NMOS of sky130_fd_sc_hd__clkinv_4 by +10 mV and measured both delays at four points of its grid. With a
slow input the rise delay moves against the fall delay, by up to 0.43 of it, so the case holds. With a fast input
both move the same way and the rise term is small.

.. list-table::
   :header-rows: 1

   * - Input transition (ns)
     - Load (pF)
     - Change of cell_fall (ps)
     - Change of cell_rise (ps)
     - Rise over fall
   * - 0.01
     - 0.0005
     - +0.224
     - +0.021
     - +0.096
   * - 0.122474
     - 0.0197837
     - +1.299
     - +0.018
     - +0.014
   * - 1.5
     - 0.0005
     - +10.567
     - -4.500
     - -0.426
   * - 1.5
     - 0.0197837
     - +12.821
     - -2.035
     - -0.159
