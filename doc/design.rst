Design notes
============

Engine
------

Each worker process loads libngspice once through ctypes and owns one run folder, build/run/RUN/wNN, which it
locks for its life. A worker runs one deck at a time and is replaced after ``decks_per_worker`` decks
(config/project.toml). After every deck the circuit and its plots are removed with ``destroy all`` and
``remcirc``. Decks save only the input and output nodes of each copy and, for the nominal deck, the input
sources' currents.

A deck holds one cell in one or more copies, each with its own input sources and load capacitor. Every edge of
every side state of every timing group (a segment) runs as a transient of its own: ``alterparam`` sets the grid
point (input ramp, load, ``thalf``), the segment's input levels and the sense of the edge (``falling``), ``reset``
applies them, and the transient starts from the operating point of the input vector before the edge. The related
pin then makes one edge and is given ``thalf``: its ramp plus a settling time that grows with the load.

Every table therefore holds edges from rest: each inner node of a stack starts where the static input vector
leaves it. This is the slowest history that the cells carry, because an inner node that charges only through
the subthreshold current of an off device reaches its highest level at rest. A node that an earlier edge left
behind is still charging, so the edge after it runs faster. In hdll mux2_1 with A0 = 1 and A1 = 0, node
smdna0 (between the A0 and sb NMOS of the pull-down of xb) sits at 1.37 V at rest and at 0.91 V 0.35 ns after a
rising S, and the falling S edge that follows takes 197.2 ps from rest against 165.3 ps after that history, at
0.0230506 ns and 0.0006861 pF. Before this change the falling edge ran 0.4 ns or more after the rising one in one
transient, and run main-20261220-1650 wrote 179.6 ps there. tests/test_history.py holds the engine to a separate
ngspice run from rest within 1%, and shows the node and the faster edge after the history.

Starting each segment from its operating point also leaves the inner nodes where a static vector leaves them.
When one long transient ran through every segment (run main-20261219), hd nand3_2 B to Y fell 4.1% faster than
signoff's run at one grid point.

The step limit is ``thalf / steps_per_half`` (500) with ``.option reltol=1e-4``, which holds delays within 0.2%
of a 1/5000 reference (reports/benchmark.md). A point whose output has not reached its rail within 2% of the
supply at the start of its edge or at its end runs again with twice the time, at most ``settle_retries`` times.
Any other failure raises an error that names the deck, cell, copy, arc and point, and every finished deck is
cached under build/cache, keyed by its text, its points and the engine's own code, so nothing already computed
is lost.

The models are the kit's section, inlined as its ``.param`` and ``.include`` lines, with
continuous/models_fet.spice replaced by a run-time copy under build/models that keeps only the size bins the
cell's devices select (bounds inclusive).

Stimulus and measurement
------------------------

The input is a straight ramp whose derated 20 to 80% time equals the index value, so the full ramp lasts
``slew x slew_derate_from_library / 0.6`` (hd 1.0, hdll 0.75). Delay runs from the input's 50% crossing to the
output's, and a transition is the output's threshold time divided by the derate. Crossings are found by linear
interpolation between time points. Pin capacitance is the charge that the input source delivers over each
edge at the first grid point, over the supply.

Tables and grid points
----------------------

The nominal tables start on the kit's index of each cell. After each nominal round every point between grid
points (midway along each axis, and at the centre of each cell of the grid) is simulated and compared with the
bilinear interpolation of the table. Where one misses by more than 3% or 1.2 ps, inside signoff's 5% or 2 ps,
the midpoint is added to that axis, for every table of the cell, for at most ``refine_rounds`` rounds. The
written delay at each point is that of the slowest side state, and the transition and sigma written beside it
are that side state's.

The new points of a round are split into decks of ``nominal_points_per_deck`` points (64), so that a large round
spreads over the workers. Each point runs from its own ``reset``, so the split does not change a measured value.

The sigma tables carry their own index: the kit's grid of the cell, plus the midpoints that sigma refinement
adds. Nominal refinement follows the curvature of the delay, and sigma curves elsewhere. In hdll clkinv_4 the
fall_transition sigma ran from 0.38 to 2.72 ps across one grid cell, and its bilinear value came out 18% high at
the mid-table point in run midtable-main-20261220-1650. A separate index also keeps the route off the extra
points of the nominal grid, which reached 27 x 17 for hd mux2_1.

- Round 0 runs the sensitivity route on every point of the kit's grid and on every midpoint of it (the middle of
  each edge and the centre of each grid cell).
- Each midpoint is compared with the bilinear interpolation of each sigma table. Where one misses by more than
  5% of the interpolated entry or 0.2 ps (``[sigma]`` in config/project.toml), that midpoint is added to its axis,
  to both axes for a centre.
- Each later round runs the route at the midpoints of the new grid cells that lie inside a grid cell which held
  a miss. A grid cell whose midpoints all passed is not looked into again once a new index line splits it.
- After ``refine_rounds`` rounds (six), every known midpoint of the final grid is judged once more. A midpoint
  still past the gates' bound (15% of the entry or 1 ps) is a miss. It stands in signoff/pending as
  ``clover-sigma:sigma-refinement:CELL/ARC/TABLE`` with its measured error, and the writer leaves out that arc's
  sigma. ``make lib`` fails on such a miss that no row lists, and on a row that misses nowhere. Smaller leftovers
  are printed and written to liberty/tt_025C_1v80/refinement/leftovers.csv.

The bound sits at a third of the gates' 15%, so that a refined table passes them with room for the 2.2%
sampling error of a 1000-sample reference. Its 0.2 ps floor is a fifth of the gates' 1 ps floor. The mid-table
gate has no floor, so an entry under 1.33 ps can be refined only to the floor and still miss it. Below about
0.3 ps the route's transition sigma also moves by tenths of a ps from one point to the next (hd clkinv_4 reads
0.016 ps at 0.038 ns and 0.0017 pF, between neighbours of 0.2 to 0.3 ps), and a lower floor would chase that.
The floor was chosen for cost, on the round-0 figures of hd clkinv_4 in run smoke-clkinv.
There, 105 of the 480 midpoint figures were past 5% or 0.02 ps, and round 1 would have run 350 more points. At
0.2 ps, round 1 runs 176 points, about as many as round 0 (169), because the route costs 2 n + 1 copies a point
for n devices.

In run main-20261221-0601 one round added 5 to 11 index points a cell and left seven tables past the gates'
bound, all of them transition tables at slow inputs, where the route's sigma dips between index points. A second
round (run main-20261221-0908, reproduced by main-20261221-1011) added the midpoints around them: the two rounds
added 10 to 24 index points a cell, and hd mux2_1's sigma index is 11 x 13 where its nominal index is 27 x 17. 146
midpoint figures stayed past our bound, and six of them, in two tables, past the gates' bound: clkinv_4 A-Y
fall_transition of both libraries at 1.29 to 1.5 ns and the heaviest loads, up to 33.3% of the entry (hd,
6.215 ps written against 4.148 ps from the route at 1.5 ns and 0.299 pF). They stand in signoff/pending as
sigma-refinement rows and the arc's sigma is left out of the release. a21oi_1 B1-Y and hd xor2_1 B-X
(negative_unate), listed after one round, passed after the second. The second round ran 146 route decks in 3500 s
of wall time on 6 workers (reports/benchmark.md).

Those two clkinv_4 tables did not close in two rounds because sigma bends sharply inside one grid cell. Run
main-20261221-2135 (``make lib CELLS="clkinv_4"``) let the rounds go on, up to six, inside the cells that still
missed. Both libraries stopped after five rounds with no midpoint past our bound: hd clkinv_4 added 61 index
points (sigma index 41 x 34) and hdll 65 (40 x 39). At the old hd midpoint (1.5 ns, 0.298852 pF) the table now
reads the route's 4.148 ps, an index point of its own, where it interpolated 6.215 ps before. A separate
1000-sample Monte Carlo there read 4.85 ps (4.65 to 5.08), so the table is 0.70 ps low, inside the gates' 1 ps.
At hdll's (1.39384 ns, 0.216848 pF) it reads 4.359 ps against 5.19 ps (4.98 to 5.44), 0.83 ps low. Both arcs
are back in the release, and every gate passed on them in that run.

The bend comes from the four nfet fingers alone. ``python3 tests/bench/terms_along_load.py`` lists the terms of
hd clkinv_4 fall_transition at 1.5 ns from that run: each nfet finger gives +1.67 ps at 0.159 pF, +1.84 ps at
0.230 pF, +2.07 ps at 0.299 pF, +3.07 ps at 0.333 pF, +4.38 ps at 0.368 pF and +7.10 ps at 0.437 pF, while each
pfet gives -0.06 to -0.02 ps. The input ramp at 1.5 ns lasts 2.5 ns from rail to rail. From the nominal tables
(input midpoint plus cell_fall plus half the fall_transition), the output's 20% crossing comes 2.38 ns into the
ramp at 0.230 pF and 2.97 ns at 0.506 pF, so it leaves the ramp near 0.29 pF. While both crossings of the
output lie inside the ramp, we expect a threshold shift to move them nearly alike, because each is set by when the rising
gate reaches a given drive, and the transition hardly changes. Past that load the tail of the edge runs at full
gate drive, its length is set by the nfet current, and the current's spread with the threshold shows in the
transition in full. hdll clkinv_4 bends the same way between 0.205 and 0.31 pF at 1.39 ns, where sigma runs
from 3.66 to 14.0 ps.

At a point of the sigma index that is also on the nominal index, each sigma table takes the side state whose
delay is written there. Elsewhere it takes the side state whose nominal copy in the route's deck is slowest.

Each timing group's sigma tables carry the sigma index in their own ``index_1`` and ``index_2``, on templates
``lvf_sigma_NxM`` of their own size. tests/test_pocv.py writes clkinv_4 with a sigma index that differs from the
delay index in both axes, requires OpenSTA to read it with no warning, and requires the POCV arrival at quantile 1
less that at quantile 0 to equal our bilinear lookup of the sigma table on its own index, off both grids and in
the last interval of the sigma index.

Sigma routes
------------

The written ``ocv_sigma`` tables come from the sensitivity route, on the sigma index described above. Each
device of the cell is moved by +sigma and -sigma of its own law with an ``alter`` of its delvto, put on top of its
nominal delvto, which is read from a deck of the ``tt`` section before the moves are written. A deck holds the
cell in 2 n + 1 copies for n devices: copy 0 is nominal, and copies 2 i + 1 and 2 i + 2 carry device i up and
down. ``reset`` undoes ``alter``, so the moves are given again after every ``reset``. A cell whose copies would
pass 500 FET instances is split over several decks, and the grid points of a deck over chunks of
``sensitivity_points_per_deck``, so that one cell spreads over the workers. A device's term is half the
difference of its two copies, and sigma is the root of the sum of the squared terms, since the covariance term is
zero. The terms are kept under
build/results/sensitivity by cell, with their points and devices.

The route is first order. The same two moved copies of each device also give its second-order term,
c_i = (d+ + d- - 2 d0) / 2, which is half its own second derivative times its sigma squared. For normal draws these
terms shift the mean by their sum and add twice the sum of their squares to the variance. Fingers in parallel
interact as well. hd clkinv_4 falls through four nfet fingers of one size on the same gate, source and drain nets,
and in a model d = k / sum(exp(-x_i / v)) of such fingers the diagonal terms carry exactly a quarter of the
second-order variance. The main job therefore runs one more deck on the 3 x 3 subgrid, with two copies for each
group of fingers in parallel (one model, the same gate and bulk, and the same pair of drain and source nets,
which the layout swaps between fingers), moving every finger of the group by +sigma and -sigma. The group's
second difference less 2 sum c_i over its fingers is the sum of its m (m - 1) cross terms. They are taken as
equal, since the fingers are alike, and each adds half its square to the variance. Cross terms between groups,
and between devices that are not fingers of one group, are not measured. tests/test_second_order.py holds these
figures to a quadratic delay and to the four-finger model. The second-order variance and mean shift go in the
summary of the run and in reports/sigma-routes.md, beside the entries where the route and Monte Carlo differ by
more than 20%. The written sigma stays first order.

In run main-20261221-2135 the second-order terms close most of the first-order under-read at slow inputs on hd
clkinv_4 fall_transition. At 1.5 ns and 0.0005 pF the route reads 1.968 ps against 2.470 ps from 200 Monte Carlo
samples (-20.3%), and 2.408 ps (-2.5%) with the second-order variance added. At 1.5 ns and 0.0198 pF it reads
3.867 ps, and 4.377 ps with it, against 4.792 ps. The mean shift there is +1.9 to +2.5 ps. The cross terms of
the four nfet fingers matter where the load is heavy: at 1.5 ns and 0.783 pF they add 7.53 ps² against 3.05 ps²
of diagonal terms, while at the lightest load they add 0.18 ps² against 1.75 ps². reports/sigma-routes.md lists
the figures of every cell.

Monte Carlo runs beside it as a cross-check, on the ``tt_mm`` section with the seed set in the deck, so that every
measurement of one sample comes from one draw. Sample k is copy k mod B of batch k div B, where B keeps a deck
under 500 FET instances. Its sigma is the sample standard deviation (n - 1) on the 3 x 3 subgrid of the kit index
positions 1, 4 and 7. reports/sigma-routes.md compares the two routes there. In run main-20261221-0601 the
median difference over 1224 entries was 3.4%, but the route read twelve entries 20 to 40% low, most of them
fall_transition of nand3_2 at a 1.5 ns input and a light load (about 1 to 2.5 ps). Those entries lie below
6.7 ps, where the 1 ps floor of the gates governs, so no gate fails on them. The mid-table gate, with no floor,
sits at 0.2 ns, away from them.

The validation gate runs 200 Monte Carlo samples with seed B at the points of ``[validation]`` in
config/project.toml, and the sensitivity route at the four grid points around each. The route's entries are
interpolated as OpenSTA reads the table and must agree with Monte Carlo within 15% of the entry or 1 ps. The gate
also requires the written table to equal the route there within a relative 1e-6. The points lie where sigma is a
few ps, so the 1 ps floor governs and an exact library misses by chance almost never. mux2_1 is the exception.
Its delay sigma is 7 to 12 ps even at the lightest load and the fastest input, where the relative bound governs
and each entry misses by chance once in about 370 at 200 samples. Its six timing groups in sky130_fd_sc_hdll alone
gave the list a chance of 3.2% in run pre-validation-hdll. mux2_1 therefore takes 1000 samples (``cell_samples``). The gate prints that chance
from the chi distribution with 199 degrees of freedom and stops the build above 1%. It also requires a point
where fall and rise sigma differ by two times and one where two or more devices each carry a tenth of a delay
variance, so that a swapped rise and fall and a linear sum fail on a value. The two off-grid points of each cell
are gated on their 1000 samples by the off-grid check below, not again here.

The sensitivity route on the sigma index of every cell costs hours of CPU, which CI on 2 cores cannot carry.
``make lib`` runs it with its refinement. CI rebuilds a sample (``[ci] cells``, clkinv_4 and nand3_2 of each
library). For the sample it runs the route on the 3 x 3 subgrid, requires every committed entry there within a
relative 1e-6, and then writes the committed tables, on their own index, into its own library, so that its
library equals the release. The validation gate in CI recomputes the route at its own grid points, so a change
to the route fails there too.

The other built cells are taken whole from the committed unfiltered library: nominal tables, sigma tables and pin
capacitance, written again unchanged. For each of them CI computes the route again at one interior grid point,
the kit index positions (4, 4) (``[ci] spot_point``), and compares every arc's four sigma entries there with the
committed ones. An entry more than 2% off the route's value stops the build, so a stale or edited table of a cell
outside the sample cannot pass. The route's side state at that point is the one with the greatest delay in the
nominal copy of the spot deck. signoff then simulates every cell's nominal tables again, in or out of the sample.

Rebuilding some cells
---------------------

``make lib CELLS="clkinv_4"`` rebuilds the sigma of the named cells alone, for when a change touches only them.
A short name names the cell in both libraries, and a full name (``CELLS="sky130_fd_sc_hdll__dfrtp_1"``) names it
in its own library alone. The first line of each written library lists the run whose route made each cell's
sigma, and the released library repeats that list.
``lib --stage main --cells clkinv_4 --others held`` characterises clkinv_4 as the main job does. Every other built
cell is taken as CI takes its sample: its nominal tables are simulated again, the route runs on the 3 x 3 subgrid,
every committed sigma entry there must agree within a relative 1e-6, and the committed sigma tables are then
written unchanged. Its 200-sample Monte Carlo route runs on the subgrid as in the main job, so the reports cover
every cell. The flops are taken as CI takes them, with the spot check of the flop that carries sigma.

The written libraries name the new run, so every gate must judge them again. The ring gates run whole. The
validation gate, the off-grid check and the mid-table gate draw their samples only for the named cells
(``--keep``) and judge the committed Monte Carlo references of the other cells against the new tables, as CI does
on every landing. This holds only while those references come from decks that have not changed, which is the
case when a change touches the named cells alone. The first line of each figures file names the run of the
references that it kept. The committed rerun samples of the CI sample are kept with them, so CI still reruns its
decks against them. A kept cell's validation entry is the written table's, which the committed run held to the
route within a relative 1e-6.

Mismatch law
------------

The sensitivity route moves each device's delvto by its own threshold sigma, so the law must be in delvto
units. We fit it from our own pair decks (decks/pair.sp). A deck holds 250 pairs of one size under the
``tt_mm`` section with its own seed. It runs one operating point at ``gate_start`` to read the deck's mean |vth|,
sets |Vgs| to that plus 0.2 V with ``alter``, and runs the operating point that is read. Every device sits at
|Vds| = 50 mV with its source and bulk at ground, and a PMOS has its gate and drain below ground. The threshold of
a device is the BSIM4 operating-point value ``@m.<instance>.<device>[vth]``. ngspice gives it as |Vth| for a PMOS,
so a positive delvto lowers a PMOS's read value. The pair sigma is the sample standard deviation of the two
devices' difference, and a device's own sigma is that over sqrt(2).

- Each size has four decks, so 1000 pairs and a sampling error of 2.2%. The sizes are in config/project.toml
  under ``[pairs.kind]``. The held-out sizes are exactly the cells' own, as tests/test_readout.py holds against
  the extracted netlists. No cell uses pfet_01v8, so its one held-out size is 1.0/0.15, the cells' commonest PMOS
  size.
- The law of a continuous kind is A_VT / sqrt(W L) (1 + c_L / L) (1 + c_W / W) (1 + c_A / (W L)). It is fitted
  by Gauss-Newton on the relative error, with A_VT solved in closed form at each step. The area exponent stays
  at one half, so no term can stand in for it and a law scaled by 1/(W L) cannot be refitted into agreement.
- special_nfet_01v8 has two bins only, so its law is A_VT alone, fitted at the cells' size 0.36/0.15. Its check
  size is 0.40/0.17 in the other bin. Its mismatch also moves voff and toxe, so its law is an effective one.
- The law written to liberty/tt_025C_1v80/mismatch-law.tt_025C_1v80.toml is fitted on every size. The held-out
  gate refits each kind on its fitting sizes alone and requires every held-out pair sigma within 10%. A
  measured sigma of zero is an infinite error, so a deck without mismatch fails the gate on its value.
- CI runs every pair deck (140 decks, about 4 CPU-min) and the gate, and requires the law that it fits to equal
  the committed one.
- The covariance term of the first-order sum is zero, because every device draws its own AGAUSS.
  tests/test_pairs.py holds the correlation of the two devices of 1000 pairs within 3/sqrt(1000) of zero.

The current readout, the sigma of the pairs' drain-current difference over their mean gm, is reported beside
the law and not used. tests/test_readout.py moves delvto by 2 mV and by 3 sigma at every cell size in a nominal
deck. The vth readout returns each move within 1%, and the current readout misses it by more than 1% for
pfet_01v8_hvt at L = 0.15 um. A first run of that deck gave 1.04 of a 2 mV step for nfet_01v8 at 0.42/0.15 and 0.82
to 0.83 for pfet_01v8_hvt at 1.0/0.15 and 0.42/0.18. reports/mismatch-law.md gives the current readout's factor
on the pair data at every size.

Off-grid sigma check
--------------------

Sigma curves across the table more than the nominal delay does. We run Monte Carlo with the engine at fixed
points off the grid of every built cell and compare the result with the bilinear interpolation of the written
table, as OpenSTA reads it. The points are in config/project.toml under ``[offgrid]``. Each cell has one point
inside the first interval and one inside the last interval of both axes of the kit's grid (0.016 ns and 1.0 ns,
with loads in the middle of the first and last load interval), and tests/test_budget.py holds that. Sigma
refinement can add an index point beside them, never on them.

- 1000 samples a point, with the check's own seed (``seeds.offgrid``), so the reference sigma carries a sampling
  error of about 2.2%.
- At each point the side state with the greatest mean delay is judged, as the written table takes the slowest.
- A table misses where its entry and the reference differ by more than 15% of the entry or 1 ps, whichever is
  larger. A table's figure is its worst point, taken by the ratio of the difference to the bound.

``make lib`` runs every sample against the unfiltered libraries that it has just built, and writes the reference
sigma of every point to liberty/tt_025C_1v80/offgrid/figures.csv, with the samples of the first deck of each cell
of the CI sample in reruns.csv. The 76,000 copy-transients of every built cell cost about 0.3 CPU-s each, nearly
all of it in the BSIM4 model evaluation, so CI on 2 cores cannot carry them. CI therefore follows the pattern of
the ring gates. It reruns the first deck of each cell of the CI sample (692 copy-transients), requires every
committed sample of that deck again within a relative 1e-6, and then judges the committed figures of every built
cell against the committed unfiltered libraries under the same bound and the same pending list. A change to the
netlists, the models, the seeds or the deck writer therefore fails CI until ``make lib`` is run again, and a stale
or edited table fails the gate.

In run offgrid-main-20261221-1011 all 272 figures of the ten cells passed. They lie between -26.2% and +6.9% of
their entries, and the largest margin is 0.38 of the bound (hdll xor2_1 B-X@(A) cell_rise), where the
1 ps floor governs.

The tables that CI writes are the committed ones, held at the 3 x 3 subgrid to the sensitivity route, so the
committed figures are judged against what CI would release.

The check fails on every miss that no row of signoff/pending lists, and on every listed row of a judged cell that
no longer misses, so the list cannot go stale. It prints the row to add for each unlisted miss, with its measured
error.

Mid-table gate
--------------

The validation list and the off-grid check judge mostly entries of a few ps, where the 1 ps floor governs, so a
route that reads a mid-table entry 20% low can pass both. The mid-table gate runs 1000 Monte Carlo samples with
its own seed (``seeds.midtable``) at one point of every built cell, inside the fourth interval of both axes (0.2 ns
and about the middle of the fourth load interval, ``[midtable]`` in config/project.toml). It judges every sigma
table there at 15% of the entry with no floor, so a zero entry misses. It uses the off-grid check's code, its
figure files and its pending rule.

Run midtable-pre ran the 8000 copy-transients of clkinv_4 and nand3_2 in 1423 s on one worker, about 0.18 CPU-s
each, so the 38,000 of every built cell cost about 2 CPU-h, which CI cannot carry, so it runs in ``make lib`` and its figures
are committed under liberty/tt_025C_1v80/midtable. CI reruns the first deck of each cell of its sample (346
copy-transients), requires the committed samples again within a relative 1e-6, and judges the committed figures
of every built cell against the committed unfiltered tables.

In run midtable-main-20261221-0601 one table missed: hdll clkinv_4 fall_transition at (0.2 ns, 0.03 pF) was
18.0% high (1.216 against 0.997 ps), because one round of sigma refinement left the grid cell that holds the point
whole (corners of 0.647, 2.718, 0.381 and 1.470 ps). The sensitivity route run at the point itself gives 0.973 ps
(tests/test_refined_midtable.py), within 2.4% of the Monte Carlo figure, so the table and not the route was off.
The second round of sigma refinement split that cell, and in run midtable-main-20261221-1011 no table missed: the
entry there reads 0.985 ps, 1.3% below the Monte Carlo figure, and the 136 figures lie between -6.2% and +7.1% of
their entries.

Twin report
-----------

reports/twins.md compares each cell's sigma in sky130_fd_sc_hd with its twin in sky130_fd_sc_hdll. Both kits
index the cells on the same input transitions, but their loads differ, so the hdll entry is its bilinear lookup
at each hd grid point that lies inside the hdll grid. hdll splits several of hd's groups by ``when``. There the
hdll sigma at a point is that of the group with the greatest nominal delay, which is what hd's single group
writes. A cell that one kit lacks is listed as missing by name.

Misses
------

A sigma table that misses stands in signoff/pending as ``clover-sigma:CHECK:CELL/ARC/TABLE``, where ARC is written
as ``A-Y``, or ``A-Y@(B&C)`` for a group with a ``when``. Two groups of one pin that differ only in their sense, as
xor2_1 and mux2_1 have, add it (``A-X[positive_unate]``). The writer reads the committed list and leaves out every
``ocv_sigma`` group of each listed arc, not only the table that missed, because a timing group that carried sigma
on one edge only would give zero sigma on the other edge in a POCV run. The arc keeps its nominal tables. A row
naming an arc that the cell lacks, or a cell that no library of the release has, stops the build.

Each run writes two copies of each library. ``lib`` writes build/lib/CORNER/unfiltered, every table as built,
marked as not for release on its first line. That copy is what the gates judge. Once they have run, ``release``
writes build/lib/CORNER, the copy that signoff judges and that ships, from the unfiltered one. ``make lib``
commits both under liberty/, and a unit test holds that the released copy equals the unfiltered one except for
exactly the listed arcs' sigma groups.

Coverage
--------

A gate can only keep a bad table out of the release if it has judged that table. config/project.toml names, in
``[coverage]``, the cells and sigma tables that each gate covers: the off-grid check and the mid-table gate cover
every built cell, the validation gate the cells of its point list, and the ring gates the arcs that their rings
use. The first line of each written library
names the run whose sensitivity route made its sigma tables. A library that CI writes takes its sigma tables from
the committed one and names that run. Each gate's figures name the run of the tables that they judged, in the
first line of the committed figures.csv (off-grid, mid-table, rings) or in build/results/validation-STAGE.json.

``release`` leaves out a covered cell whose gate wrote no figure of one of its arcs and tables, or whose figures
judged the tables of another run, and prints its name with the reason. The cell is then missing from the
written library, so signoff's liberty check fails until the gate runs on the cell's present tables. A cell that
has not been judged is never written, and stale figures cannot pass for fresh ones.

signoff's own rebuilt check compares the committed release with the one that the run has just built (``[[rebuilt]]``
in both signoff configurations), so a stale committed table fails there. Our own comparison of the committed sigma
tables with the sensitivity route stays, because signoff does not simulate sigma.

The list itself is checked when ``make check`` prints it. ``python3 -m clover_sigma pending`` fails on a row that
waives a built gate (held-out, validation, off-grid, mid-table, spot check, sigma refinement): a row of our own
whose check is such a gate and that is not a miss row ``CELL/ARC/TABLE`` with its measured error. A row under the
ring gates fails in any form. A row of a part
not built yet stays allowed. It also fails on a test marked as an expected failure that no row
``clover-sigma:expected-failure:FILE::TEST`` names, and on such a row that names no mark.


Flops
-----

dfrtp_1 runs in its own deck (decks/flop.sp). The copies of the flop share one source for each input, and each
input's waveform is a program of up to six ramps, set by ``alterparam`` before each transient and placed by
their half-swing points. Every program starts with RESET_B low, so the operating point at time zero holds Q low
whatever the latch would otherwise settle to. The ramps that set the state are 20 ps long and 0.5 ns apart, and
the one that captures a one waits twice the settling time of the load before the next. Q must sit within 10% of
the supply of its old rail just before the measured edge, or the run fails and names the program: the state was
not set.

The clocked and clear tables are measured like the combinational ones, from the measured edge's input to Q, on
the kit's index and the points that the between-points rounds add. Each timing group takes every side state that
its ``when`` allows and writes the slowest: CLK to Q with D at the new value and RESET_B high, and RESET_B to Q with
CLK and D at either level after a one has been captured. Pin capacitance is the charge that each input's source
delivers over one edge, with Q held, over the supply.

Each constraint point is found by bisection of its own variable x between half-swing points over a fixed window
(``[flop] search_ns``, -2 to 3 ns) in 14 steps, so to 0.31 ps. The low end must fail and the high end pass, or the
point fails with the cell, group and point named. A trial is judged against a reference run at the pass end of
the window, with Q loaded by the first load of the kit's index.

.. list-table:: Constraint criteria
   :header-rows: 1

   * - Group
     - x
     - A trial passes when
   * - setup_rising
     - CLK's half-swing time less D's
     - Q takes the new D with a CLK to Q delay within ``violation_delay_degrade_pct`` (10%) of the reference
   * - hold_rising
     - D's half-swing time less CLK's
     - Q takes the old D, which must survive, within the same push-out, and stays there
   * - recovery_rising
     - CLK's half-swing time less RESET_B's rise
     - Q takes a one within the same push-out
   * - removal_rising
     - RESET_B's rise less CLK's half-swing time
     - the old Q, held low by the clear, survives to the end of the trial (never leaves 10% of its rail)
   * - min_pulse_width, CLK high and low
     - the pulse's width between its half-swing points
     - Q takes a one at the pulse's rising edge within the same push-out
   * - min_pulse_width, RESET_B low
     - the pulse's width between its half-swing points
     - Q falls within the same push-out and stays low

A pulse whose two ramps meet (its width equal to one ramp) and still works gives the width its floor, which is
where the kit's own widths at 0.5 and 1.5 ns lie. A pulse width is bisected in each side state of the pulse (D
for the clock's pulses, CLK and D for the clear's) and the widest is written: in hd dfrtp_1 a 10 ps RESET_B pulse
needs 180 ps with CLK low and 301 ps with CLK high (run main-20261221-0856), and signoff's own check of that width
starts from CLK high.

In CI the flop's tables are taken from the committed unfiltered library, and signoff simulates its arcs and
constraints again. tests/test_flop.py holds a setup, a hold and a recovery point of hd dfrtp_1 to a sweep of the
constrained edge in half steps, whose push-out crossing lies within one bisection step of the bisected value, and
shows that a program that does not set the state fails.

Constraints between their points
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Setup, hold and recovery bend inside the first interval of the kit's index, and a pulse width meets its floor
between 0.01 and 0.5 ns, so a straight line over the kit's three points overstates or understates them by up to
115 ps. Each constraint group therefore starts on the kit's index and is also bisected at every midpoint between
its points. Where a table read bilinearly at a midpoint is off the bisected value by more than our bound, the
midpoints of that interval join the group's index, and the next round bisects the new points and the midpoints
inside the grid cells that missed, for up to three rounds (``[flop] refine_rounds``). The cells that passed are
not tested again.

.. list-table:: Bound between constraint points
   :header-rows: 1

   * - Tables
     - Bound, the larger of
     - Reason
   * - setup, hold, recovery, removal
     - 3.5% or 1.4 ps (``refine_percent``, ``refine_ps``)
     - 70% of the check's bound. Their bends are smooth, so a cell errs most near its midpoints.
   * - min_pulse_width
     - 2.5% or 1 ps (``pulse_refine_percent``, ``pulse_refine_ps``)
     - Half of the check's bound. A line across a corner errs most at the corner, and a midpoint shows at least
       half of that.

A pulse width that sits at its floor at one end of an interval and above it at the other bends in between, where
the width above the floor meets the floor. That transition is estimated from the line through the two nearest
points above the floor (or from one, taken as flat), rounded to 0.1 ps, and joins the index unless it lies within a
twentieth of the interval from an end. A table that after the last round still misses the check's bound between
its points is left out of the release with its timing group, and stands in signoff/pending under
``constraint-check`` with its measured error. ``python3 -m clover_sigma constraints`` prints such a row.

The constraint check (clover_sigma/constraint.py) bisects every released constraint table directly at two points
that no bisection of the table ran, one in the first and one in the last interval of the kit's index
(``[flop] check_points``, 0.258 / 0.251 ns and 1.03 / 0.97 ns of related and constrained transition, and
``check_pulse_points``, 0.25 and 1.03 ns for a pulse width). It uses the table's criterion and window with 16 steps,
a quarter of the table's step. A table passes within 5% of the direct value or 2 ps, whichever is larger. A table
below the direct value is optimistic. ``make lib`` writes the figures to liberty/tt_025C_1v80/constraints, and CI
reruns every point on the committed libraries (tests/test_constraint_check.py), holding each table to the bound and
each direct value to the committed one within 0.1 ps.

Run constraints-20261222-2058 closed every constraint table of both libraries within the three rounds. The
indices grew as below, and run constraint-check-20261222-2156 found every table within its bound at all 36 check
points. Removal errs most, 10.9 ps high against a bound of 20.8 ps (hd, 0.258 / 0.251 ns) and 16.7 ps low against
34.4 ps (hdll, 1.03 / 0.97 ns), and every other table lies within 0.8 ps of the direct value. On the tables of the
kit's index, 15 of the same 36 points had missed, by up to 113 ps (hd CLK low pulse width at 0.25 ns).

.. list-table:: Constraint index of dfrtp_1, related by constrained transition
   :header-rows: 1

   * - Group
     - sky130_fd_sc_hd
     - sky130_fd_sc_hdll
   * - setup_rising
     - 14 x 10
     - 10 x 7
   * - hold_rising
     - 16 x 11
     - 10 x 9
   * - recovery_rising
     - 12 x 11
     - 9 x 7
   * - removal_rising
     - 4 x 4
     - 3 x 4
   * - min_pulse_width, CLK
     - 12
     - 11
   * - min_pulse_width, RESET_B
     - 6
     - 8

``make constraints`` bisects the flops' constraint tables again in the committed unfiltered libraries and keeps
every other table, so that the gates' committed figures still judge them. It then writes the release, runs the
constraint check and signoff, and writes reports/flop.md with the committed Sigma section. The first line of each
library names the run of the constraint tables beside the runs of the rest.

Flop sigma
~~~~~~~~~~

The clocked and clear groups carry ``ocv_sigma`` tables from the same two routes as the combinational cells
(clover_sigma/flopsigma.py). The sensitivity route fills the sigma index, with the same rounds of added midpoints
and the same bounds, and Monte Carlo (seed A, 200 samples) runs beside it on the 3 x 3 subgrid. Both libraries'
flops contain special_nfet_01v8, whose moves use that kind's effective law from the pair sweeps.

A flop program is one transient of one side state, and it is long, because a falling Q needs a one captured
first. A deck therefore runs at each point only the side state that each table takes there: the member of the
arc and output edge with the greatest nominal delay. That is three programs a point in hd (CLK to Q rise and
fall, and one of the four clear states) and six in hdll, whose six timing groups each have their own ``when``.
The flops with sigma are those of the libraries in ``[flop] sigma_libraries``. It names hd alone, and the hdll
flop waits in signoff/pending (``clover-sigma:dfrtp_1-sigma``) because of its cost. Its route's first round is 88
decks of six programs a point. In run main-20261222-0023 (``make lib CELLS=sky130_fd_sc_hdll__dfrtp_1``, stopped
in that round and used for no table) the first 16 decks were done after 2465 s on 8 workers, about 1230 CPU s a
deck, so the first round alone is about 30 CPU-h. The route's step limit and device screening are the levers
that clover-sigma architecture (Budgets) names for it.

Each timing group of a flop has a sigma index of its own (``ArcGrids``). The first round runs every group's
programs on the kit's grid and every point between, as a shared index would. After it, a group whose midpoints
all pass stops, and the index lines that another group adds cost only that group's programs. A combinational
cell keeps one index for all its arcs, because its deck runs every side state at a point in one transient
anyway. The validation gate takes the four index points around its point in each group's own index. The hd
flop's committed tables predate this and share one 18 x 18 index over its two groups, which meets the same
bounds.
The pick comes from the nominal runs of the between-points rounds where they cover the point, and from a nominal
deck of every side state at the point where they do not. On a point of the nominal index it is the side state
whose delay is written there. The checks pick the same way at their own points, where a combinational cell takes
the side state of greatest mean delay over the samples instead.

The validation gate, the off-grid check and the mid-table gate cover the flop like every built cell, with its
points in config/project.toml. At the validation point the flop's CLK to Q sigma is 10 to 14 ps, where the 15%
bound governs, so it takes 1000 samples as mux2_1 does. The validation results also give the route's residual
against Monte Carlo at the flop's point on rows of their own, because the special nfet's law is an effective one
(design review finding 11). reports/flop.md shows them beside both routes on the subgrid.

Run main-20261221-flop2 built the hd flop's sigma in three rounds of the route, 577 points in all, on an 18 x 18
sigma index. The rounds took 40, 33 and 38 minutes on 8 workers, and the Monte Carlo route 10 minutes. No midpoint stayed past the gates' bound, and the largest leftover was RESET_B to Q fall_transition at
(1.5 ns, 0.030 pF), 10.2% of the entry. On the subgrid the route lies a median 5.1% from the 200 Monte Carlo
samples, and at most 18.4% (CLK to Q fall_transition at 1.5 ns and the lightest load, 0.84 against 0.71 ps,
where the 1 ps floor governs). Its validation, off-grid and mid-table figures all pass (runs
validation-main-20261221-1414, offgrid-main-20261221-1419 and midtable-main-20261221-1424).

In CI the flop's committed sigma is held to the route at the spot point (4, 4) within 2%, like the committed
combinational cells. The constraints carry no sigma in this release (``clover-sigma:constraint-sigma``).

Ring oscillator
---------------

Two rings per library run at transistor level from the extracted netlists. Each stage drives only the next
stage's ring pin, and every other input of a stage is tied to a rail. The compositions stand in
config/project.toml under ``[ring.rings]`` and were fixed there before any Monte Carlo ring ran.

.. list-table:: Inverter ring, both libraries
   :header-rows: 1

   * - Stage
     - Cell
     - Ring pin
     - Tied pins
   * - 0 to 12
     - clkinv_4
     - A
     - none

.. list-table:: Mixed ring, both libraries (11 of 13 stages invert)
   :header-rows: 1

   * - Stage
     - Cell
     - Ring pin
     - Tied pins
   * - 0
     - nand3_2
     - A
     - B = 1, C = 1
   * - 1
     - a21oi_1
     - A1
     - A2 = 1, B1 = 0
   * - 2
     - xor2_1
     - A
     - B = 1
   * - 3
     - mux2_1
     - A0
     - A1 = 0, S = 0
   * - 4
     - clkinv_4
     - A
     - none
   * - 5
     - nand3_2
     - C
     - A = 1, B = 1
   * - 6
     - a21oi_1
     - B1
     - A1 = 0, A2 = 0
   * - 7
     - xor2_1
     - B
     - A = 1
   * - 8
     - mux2_1
     - A1
     - A0 = 0, S = 1
   * - 9
     - clkinv_4
     - A
     - none
   * - 10
     - nand3_2
     - B
     - A = 1, C = 1
   * - 11
     - a21oi_1
     - A2
     - A1 = 1, B1 = 0
   * - 12
     - xor2_1
     - A
     - B = 1

The tied pins select one side state of one timing group from the ring pin (``ringdeck.stage_arc``), and that
arc gives the stage its sense. A stage list with an untied input, a tie that selects no arc, or an even number
of inverting stages is refused before anything runs.

The deck (decks/ring.sp) starts every node at the level that its stage gives the node before it, except the
last node, which is held low against its input. The transient runs with a fixed step limit, and the measures
are taken over a window after the start-up: the period is the mean over the whole periods at node r0, and each
stage-edge's delay and transition are the means over its edges in the window. The step limit is 5 ps for the
inverter rings and 10 ps for the mixed rings, which keeps every nominal period within 0.11% of a 1 ps run
(reports/benchmark.md). A window that holds fewer whole periods than the ring's ``whole_periods`` fails with the
deck and its seed named, as does a stage-edge with too few measures.

We time each ring in OpenSTA opened at the last node (sta/ring.tcl): a port drives stage 0, and a copy of stage 0
loads the last stage as stage 0 does in the closed ring. The input slews are set to the slews that arrive at that
copy until neither moves by more than 2 fs, which takes two passes. The rising and the falling start together
pass every stage-edge once, so their arrivals add up to the period. Before the figures are used, every
stage-edge delay that OpenSTA reports is held to our own bilinear reading of the selected arc at OpenSTA's slew
and load. OpenSTA's transitions may come out larger: it keeps at each pin the slowest slew of every arc into it,
also of arcs that the ties leave unused, such as the positive-unate group of hd xor2_1, which carries no
``when``. We take the slews as OpenSTA propagates them, as a user's run would, and print each such stage-edge.

The ring sigma of the release is the kit's path sum of the LVF sigmas, read from the released tables alone. For
each of the 2N stage-edges it takes, at OpenSTA's slew and load, the delay sigma of the output edge (``ocv_sigma_cell_rise``
or ``ocv_sigma_cell_fall``), the sigma of its output transition (``ocv_sigma_rise_transition`` or
``ocv_sigma_fall_transition``), and the slope S of the next stage's NLDM delay with its input transition at the edge
handed on, also at OpenSTA's point. Its term is ::

    c = sigma_delay + S * sigma_transition

and the sum is the root of the sum of c squared over the stage-edges. A slower edge slows the next stage, and the
devices that drive an edge set both its delay and its slew, so the two sigmas are added as fully correlated. This
is exact where one group of devices drives the edge, as in clkinv_4, and an upper bound where several devices move
delay and slew in different proportions. Different stage-edges are taken as independent. The tables carry no
figure for what one device gives its own stage's rise and fall together, so the sum leaves it out. POCV gives the
root-sum-square of the delay sigmas alone, which drops S times the transition sigma.

The device-level first-order sum is gated beside it. The sensitivity route runs each stage's cell in its ring
side state at OpenSTA's slew and load of each of its two input edges, with every device moved by its law sigma
up and down in turn. Device i of stage k then has a delay term a and a transition term b on each of the stage's
input edges e, and its signed effect on the period is ::

    t_i = sum over e of ( a_i,e + S_k+1,e * b_i,e )

where S_k+1,e is the slope above. The device-level sum is the root of the sum of t_i squared over devices. Adding
a device's terms before squaring keeps the correlation that one device gives its own rise and fall and the next
stage, and nothing else. The root-sum-square of a stage-edge's own delay terms is the route's sigma of that edge at
OpenSTA's point, which the LVF table interpolates, and tests/test_ring_chain.py holds the terms to a
transistor-level chain of six clkinv_4 with one device moved at a time (within 5%, 2.3% at most).

Each ring runs under Monte Carlo in the tt_mm section, 2000 rings a ring, one ring a deck, each with its own seed
from seed C. After its transient a deck reads every device's delvto, and the shift that these draws predict is
the sum over devices of t_i / sigma_i times the draw less the nominal delvto. ``make lib`` commits, per ring, each
Monte Carlo ring's seed, period and predicted shift (liberty/tt_025C_1v80/ring), with a file of per stage-edge
figures and one of the ring's sums. The gates:

- OpenSTA's period within 10% of the transistor-level period.
- The kit's path sum within 10% of the Monte Carlo sigma of the committed periods.
- The device-level sum within 10% of the same sigma.
- The paired check: the least-squares slope of the simulated period shifts (against the nominal ring) over the
  predicted ones lies within 0.95 to 1.05. The predicted shifts use each ring's own draws, so the slope carries
  almost no sampling error, and it tells a model error from a low or high draw that moves the sample sigma.

With 2000 rings the sample sigma carries about 1.6% of sampling error. In run ring-main-20261222-1712 the kit's
path sum lay between -7.7% (sky130_fd_sc_hdll, 13 clkinv_4) and +3.2% of the Monte Carlo sigma on the four rings,
and the device-level sum between -2.7% and +1.9% (reports/ring.md).

CI reruns the decks of a fixed list of 20 Monte Carlo rings of each ring, with the route at OpenSTA's points and
the nominal rings, requires each rerun's committed period and prediction within a relative 1e-6, and then gates
its own fresh sums and period against the committed figures. The gates read the committed unfiltered tables,
which equal the released ones on every arc that signoff/pending does not list, so a listed miss on a ring arc
leaves the gates running. Each listed miss that a ring uses is printed by name. The ring gates never stand in
signoff/pending, and ``pending`` fails on a row that names one. tests/test_ring_lvf_sum.py computes the kit's path
sum again from the released libraries and holds it to the committed Monte Carlo sigma of each ring.

Beside the gates, reports/ring.md gives the plain root-sum-square of the 2N stage-edge LVF delay sigmas at
OpenSTA's slews (POCV's own figure, which tests/test_ring_sta.py holds equal to our lookup), the same sum at the
slews measured in the nominal ring, and the kit's terms with each stage's rise and fall added before squaring.

The kit's path sum is only as good as its two assumptions, and run ring-sums-20261222-1636
(``python3 tests/bench/ring_sums.py``) measured it on 14 rings of each library outside config against the
device-level sum: five-stage rings through each pin of nand3_2 and a21oi_1, through A and B of xor2_1 and S of
mux2_1, mux2_1 and xor2_1 as buffers between clkinv_4, five clkinv_4, and nand3_2 with a21oi_1.

- The kit's path sum lay between -5.1% and +9.9% of the device-level sum. The same coupled sum taken on the
  route's own sigmas at OpenSTA's points lay between -3.7% and +8.7%.
- It reads lowest on the clkinv_4 rings, 4.2% (hd) and 5.1% (hdll) low. There a device's terms on its stage's
  rise and fall share their sign, which no table carries: the exact sum over each stage-edge's own devices,
  which leaves only that out, reads 2.7% and 3.1% low. The rest is mostly the fall_transition sigma, which the
  table interpolates below the route's value at the ring's point by less than the refinement floor of 0.2 ps.
- It reads highest on the rings through nand3_2 C. The devices that drive one edge fight the other, so one device
  moves its stage's rise and fall in opposite directions, and an edge's delay and slew are not fully correlated.
  The ring command's Monte Carlo on tests/cases/rings/nand3_2_c5.txt (500 rings, seed 5151, runs
  ring-20261222-161852 and ring-20261222-162651) gave 5.003 ps in hd and 5.761 ps in hdll, so the kit's path
  sum (5.912 and 6.620 ps) reads 18.2% and 14.9% high there, outside the 10% bound, and the device-level sum
  7.8% and 4.5% high. The error lies on the pessimistic side for timing.
- sky130_fd_sc_hd a21oi_1 B1 has one timing group with no ``when``, whose sigma is that of the side state whose
  delay is written, the slowest. On the B1 ring that is not the tied state (A1 = A2 = 0), and the kit's path sum
  reads 12% above the same sum on the route's sigmas of the tied state.

``python3 -m clover_sigma ring --library NAME --stages FILE`` does the same for a user's ring of built cells. FILE
holds one stage a line (``nand3_2 A B=1 C=1``). The command prints OpenSTA's period, the kit's path sum as the
kit's figure, POCV's sigma and the device-level sum, and with ``--monte-carlo N --seed S`` runs the nominal ring
and N Monte Carlo rings at transistor level and prints their sigma with its 95% interval, the paired slope, and
the kit's path sum against the Monte Carlo sigma. Its window is taken from OpenSTA's period: a step of a
two-hundredth of the period and at most 10 ps, two and a half periods skipped, four in the window. It reads the
unfiltered tables and names each listed miss on the ring. Where the release leaves out the sigma of a stage's arc
it prints neither the kit's path sum nor POCV's figure, because the released library has no sigma there.

Mapped design
-------------

synth/counter.v is a 4-bit counter with an asynchronous active-low reset, an enable through a mux and a
registered parity output. ``abc -liberty`` cannot map onto the six cells, because the set has no buffer and no
two-input AND or NAND, so synth/map.tcl maps the logic with ``abc -g NAND,AOI3,MUX,XOR`` (NOT is always added)
and synth/cells_map.v maps each gate type to a cell of the library named by ``-D LIBRARY``:

.. list-table::
   :header-rows: 1

   * - Gate
     - Cell
     - Pins
   * - NOT
     - clkinv_4
     - A, Y
   * - NAND
     - nand3_2
     - A, B, C tied to 1, Y
   * - AOI3
     - a21oi_1
     - A1, A2, B1, Y
   * - MUX
     - mux2_1
     - A0, A1, S, X
   * - XOR
     - xor2_1
     - A, B, X

NAND2 takes nand3_2 with its spare input tied high, because two joined inputs would switch two devices at once
and no single-input arc describes that. ``dfflibmap`` maps the flops to dfrtp_1. Yosys maps onto each written
(released) library in turn, and the mapping fails on any instance whose cell the library lacks, in the netlist or
in ``stat -liberty``.

OpenSTA (sta/design.tcl) then reads the library and the mapped netlist, clocks the design at 10 ns with a 0.1 ns
clock transition, writes an SDF file with ``write_sdf`` and reads it back in a second process with
``read_sdf``. Any line of either log with a warning or an error fails the stage. The arrivals with the SDF read
back are not compared with the ones it was written from, because SDF keeps one delay for each output edge of an
arc and the slew-dependent choice between xor2_1's two senses is lost. signoff holds every written Liberty file
to OpenSTA's and Yosys's reading, so the stage writes no check of its own for that.

Timed path
~~~~~~~~~~

The worst register-to-register path is timed on the unfiltered tables, and both launch edges of the flop's Q are
then reported through its pins. The whole counter cannot serve as the testbench, because the state that
sensitises a long carry path also toggles the lower flops on the same edge and an earlier side path then sets
the arrival. The testbench (decks/path.sp, clover_sigma/pathdeck.py) therefore builds the path alone from the
extracted cells:

- The launch flop's reset holds Q low through the operating point. A rising launch clocks a 1 in once. A falling
  launch clocks a 1 in first and launches the fall on the next clock edge, with the path settled between.
- Each cell of the path has its side inputs tied to the values that its reported arc implies (A = 0 for a
  positive xor2_1 arc from B, for example) and to the netlist's own constants (C = 1 of nand3_2).
- A side input that the path leaves free (A0 of mux2_1 from A1) is run at each value, and the slowest arrival is
  taken, as the Liberty writer takes the slowest side state.
- Every other pin on a path net is a copy of its cell with its other inputs tied low, a flop's clear held off,
  and its outputs left open. The endpoint flop is one of them.

The arrival runs from the clock's 50% crossing to the endpoint net's 50% crossing. The testbench's step limit of
2 ps keeps every arrival within 0.009% of a run at 0.25 ps (run path-step-20261222-0514, reports/benchmark.md). A flop whose Q is not at its
old level before the launching edge or at the new one at the end, and a path node that never makes its edge,
fail with the node named. The gate holds OpenSTA's arrival within 10% of the transistor-level arrival, the
specification's bound over whole timed paths, for each launch edge of both libraries in CI. Before the gate,
OpenSTA's delay of every cell on the path must equal our own bilinear reading of the slowest group that the
cell's ties may select, at OpenSTA's slew and load, so that a path timed through another arc fails.

The stage reads the unfiltered tables and names every listed miss on the path. Where a stage of the path has a
listed miss or carries no sigma (the hdll flop, clover-sigma:dfrtp_1-sigma), no POCV figure is given, because
POCV would time that stage with a sigma of zero. ``make lib`` also runs 200 Monte Carlo testbenches of each
launch edge at its slowest tie (tt_mm, base seed ``mapping``) and reports their sigma beside POCV's in
reports/mapping.md.

In run mapping-main-20261222-0502 every launch edge passed, with OpenSTA between 0.44% and 2.52% above the
transistor level (reports/mapping.md). The hd path's POCV sigma lay 2.6% (rise launch) and 14.7% (fall launch) below the Monte Carlo
sigma of 200 samples. POCV adds the stage sigmas in quadrature and leaves out the correlation that a slower edge
carries into the next stage, which the ring notes above describe.
