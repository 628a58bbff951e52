Design notes
============

Engine
------

Each worker process loads libngspice once through ctypes and owns one run folder, build/run/RUN/wNN, which it
locks for its life. A worker runs one deck at a time and is replaced after ``decks_per_worker`` decks
(config/project.toml). After every deck the circuit and its plots are removed with ``destroy all`` and
``remcirc``. Decks save only the input and output nodes of each copy and, for the nominal deck, the input
sources' currents.

A deck holds one cell in one or more copies, each with its own input sources and load capacitor. Every side
state of every timing group (a segment) runs as a transient of its own: ``alterparam`` sets the grid point (input
ramp, load, ``thalf``) and the segment's input levels, ``reset`` applies them, and the transient starts from the
operating point of that input vector. The related pin then rises and falls, and each edge is given ``thalf``:
its ramp plus a settling time that grows with the load. Starting each segment from its operating point leaves
the inner nodes of a stack where a static vector leaves them. When one long transient ran through every segment (run
main-20261219), hd nand3_2 B to Y fell 4.1% faster than signoff's run at one grid point. After the change the
worst arc error of any cell is 1.5% (run main-20261219-2249, reports/first-cells.md).

The step limit is ``thalf / steps_per_half`` (500, a thousandth of the two edges' window) with
``.option reltol=1e-4``, which holds delays within 0.2% of a 1/5000 reference (reports/benchmark.md). A point whose output has not reached its
rail within 2% of the supply before the next edge runs again with twice the time, at most ``settle_retries``
times. Any other failure raises an error that names the deck, cell, copy, arc and point, and every finished deck
is cached under build/cache, keyed by its text, its points and the engine's own code, so nothing already
computed is lost.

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

Monte Carlo sigma uses the ``tt_mm`` section, with the seed set in the deck so that every measurement of one
sample (every arc, edge and grid point) comes from one draw. Sample k is copy k mod B of batch k div B, where B
keeps a deck under 500 FET instances. Sigma is the sample standard deviation (n - 1) on the 3 x 3 subgrid of the
kit index positions 1, 4 and 7, with its own index in each ``ocv_sigma`` group.

Rules for parts not built yet
-----------------------------

These rules come from the second design review. Each part stands in signoff/pending until it is built.

- The ring's path sum adds each device's signed rise and fall sensitivities, with their slew terms, before
  squaring, and sums the variances over devices. It is tested on a ring as well as on the six-stage chain,
  because one edge passes each stage of a chain only once.
- CI recomputes sigma at one fixed interior grid point of every arc of every cell, built in CI or not, and
  compares it with the committed entry.
- Besides the gated validation list, one mid-table point per cell is gated at 15% with no 1 ps floor, on 1000
  samples.
- The main job also commits the unfiltered tables of the ring cells, in a file marked as not for release, so
  that CI's ring gates still run when a ring cell is left out of the written library for a miss.
