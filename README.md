# clover-sigma

clover-sigma characterises sky130 standard cells under the kit's local mismatch model and writes Liberty files that carry LVF sigma tables (`ocv_sigma_cell_rise`, `ocv_sigma_cell_fall`, `ocv_sigma_rise_transition`, `ocv_sigma_fall_transition`) beside the nominal NLDM tables. Every number in a written library comes from our own ngspice runs. The kit's shipped Liberty is read for its header and cell structure only.

The cells are simulated on the netlists that `signoff extract` gives from the kit layout (parasitics "c"), with the kit's `tt` section for nominal tables and the sensitivity route, and `tt_mm` for Monte Carlo. libngspice is driven through ctypes, one worker process per core, each with its own run folder under build/run.

## Commands

Both commands set up what they need (`pip install -e ".[test]"`) and run on a fresh machine that has the tools below.

| command | does |
|---|---|
| `make lib` | the main job: the mismatch law from the pair decks, both libraries at tt_025C_1v80 into build/lib with sigma by the sensitivity route on each cell's sigma index (the kit's grid and the midpoints that sigma refinement adds) and 200 Monte Carlo samples beside it, the validation gate, the off-grid sigma check and the mid-table gate (1000 samples each), the ring gates on two rings per library (2000 Monte Carlo rings each), the release, the constraint check of the flops' tables at two unseen points of each, the mapped design's timed path with 200 Monte Carlo testbenches of each launch edge, copies under liberty/, `signoff run` on both, and the reports |
| `make check` | unit tests with the constraint check rerun on the committed libraries, the pair decks with the held-out gate, the CI sample (the sensitivity route on the 3 x 3 subgrid held to the committed tables, 50 Monte Carlo samples), the other cells taken from the committed library with their sigma computed again at one grid point, the validation gate, the off-grid check and the mid-table gate of the committed figures, the ring gates (20 Monte Carlo rings of each ring rerun and held to the committed ones), the release (a covered cell whose gates did not judge its present tables is left out), the mapped design on the libraries just written (Yosys, OpenSTA's reading of the netlist and its SDF with no warning, and the timed-path gate at transistor level), `signoff run` on both libraries with the planted faults and the rebuilt check, then the open items of signoff/pending, which fail on a row that waives a built gate or on an expected failure that no row names; .ci/run calls it |

`make lib CELLS="clkinv_4"` rebuilds the sigma of the named cells alone, after a change that touches only them (a full name such as `sky130_fd_sc_hdll__dfrtp_1` names one library's cell): the other cells' committed sigma is held to the route on the 3 x 3 subgrid and written again, the validation, off-grid and mid-table gates draw new samples for the named cells and judge the committed ones of the others against the new tables, and the ring gates and signoff run whole (doc/design.rst, Rebuilding some cells).

`make constraints` bisects the flops' constraint tables again in the committed libraries and keeps every other table with the gates' committed figures, then writes the release, runs the constraint check and `signoff run`, and writes reports/flop.md (doc/design.rst, Constraints between their points).

`make bench` runs the benchmark behind reports/benchmark.md. `WORKERS=N` sets the worker count of a make target and `--workers N` that of a single command, `ring` included, and both default to every core.

## Your own ring

`python3 -m clover_sigma ring` predicts a ring of built cells from a file of stages, one a line: the cell, its ring pin, and every other input tied to 0 or 1. A cell is named as in config/project.toml (clkinv_4) or by its full name in the library (sky130_fd_sc_hd__clkinv_4), and a stage is named in messages by its line in the file. On the ring of 13 clkinv_4 of sky130_fd_sc_hd (tests/cases/rings/clkinv_4_13.txt), on the committed tables of run main-20261221-2135, after its progress lines:

```
$ python3 -m clover_sigma ring --library sky130_fd_sc_hd --stages tests/cases/rings/clkinv_4_13.txt
ring clkinv_4_13 of sky130_fd_sc_hd: 13 stages, 13 inverting, tables liberty/tt_025C_1v80/unfiltered/sky130_fd_sc_hd__tt_025C_1v80__lvf.lib
  period (OpenSTA, opened ring):  993.00 ps
  sigma, kit's path sum of LVF:   6.748 ps
  sigma, POCV (OpenSTA):          5.171 ps, no transition sigma
  sigma, device-level sum:        7.041 ps
```

The period is OpenSTA's, of the ring opened at one node. The kit's path sum is the ring sigma of the release: at OpenSTA's slews and loads, each stage-edge's LVF delay sigma plus the next stage's NLDM slope times its LVF transition sigma, root-sum-squared over the stage-edges (doc/design.rst, Ring oscillator). POCV's figure leaves out the transition sigma, and so what each edge hands to the next through its slew. The device-level sum adds each device's terms from the sensitivity route before squaring. The ring's 2000 Monte Carlo rings of run ring-main-20261222-1712 gave 6.93 ps, so the kit's path sum reads 2.6% low, POCV's figure 25.4% low and the device-level sum 1.6% high (reports/ring.md). On rings whose stages fight at the switching point the kit's path sum reads high, by up to 18% on five nand3_2 driven through C (doc/design.rst, Ring oscillator). The command reads the unfiltered tables and names every listed miss that the ring uses, and it prints neither the kit's path sum nor POCV's figure through a stage whose sigma the release leaves out.

`--monte-carlo N --seed S` adds the nominal ring and N Monte Carlo rings at transistor level, where N must be 3 or more. The prediction above is printed before they start, so a failed Monte Carlo run loses nothing. The transistor-level period, the Monte Carlo sigma with its 95% interval and the paired slope follow, and then one verdict line for each gated figure:

| verdict | says |
|---|---|
| period | whether OpenSTA's period is within the `[ring] percent` bound of the transistor-level period |
| sigma | the kit's path sum against the Monte Carlo sigma, whether it is within the `[ring] percent` bound, and whether it lies inside the sigma's 95% interval |
| slope | the paired slope with its least-squares standard error, and whether it is inside the `[ring] slope` bounds, consistent with them within two standard errors, or outside them by more |

A report line gives where the device-level sum lies against that interval. The verdicts are a report and not a gate. The command exits with 0 whenever the rings ran.

### POCV sigma in OpenSTA

OpenSTA 3.1 reads the LVF sigma tables only in its normal POCV mode, set by `sta::set_pocv_mode normal`. Its default mode is scalar, and the variable `sta_pocv_enabled` is accepted but changes nothing. In normal mode with the quantile set to 1 (the default is 3), `report_checks` gives every arrival as its mean plus one sigma. It has no field that shows sigma alone, so we read the path sigma as the difference from the arrival of a second run without the two `sta::set_pocv` lines, as the ring command does for the opened ring with sta/ring.tcl. For a path through a netlist chain.v (module chain, input a, output y):

```tcl
read_liberty liberty/tt_025C_1v80/sky130_fd_sc_hd__tt_025C_1v80__lvf.lib
read_verilog chain.v
link_design chain
sta::set_pocv_mode normal
sta::set_pocv_quantile 1
create_clock -name clk -period 10
set_input_delay 0 -clock clk [get_ports a]
set_output_delay 0 -clock clk [get_ports y]
set_input_transition 0.05 [get_ports a]
report_checks -from [get_ports a] -to [get_ports y] -fields {slew cap input_pins} -digits 4
```

The mode must be set before the first command that times the design, and each mode needs its own sta process. When we changed the mode after a report in the same sta process, OpenSTA 3.1 stopped on a corrupted heap or printed no second report. The released library carries no sigma for an arc that the release leaves out, so the stages of such an arc add no sigma to a path in normal mode.

## Mapped design

`python3 -m clover_sigma mapping --libraries FOLDER` maps synth/counter.v onto each written library in FOLDER with Yosys (synth/map.tcl), has OpenSTA (sta/design.tcl) read the library, the netlist and an SDF file written from them, and runs the worst register-to-register path at transistor level against OpenSTA's arrival for each launch edge. The timing uses the unfiltered tables (FOLDER/unfiltered unless `--tables` names another folder). `--samples N` adds N Monte Carlo testbenches of each launch edge, and `--figures DIR` writes DIR/paths.csv, which `make lib` commits and `python3 -m clover_sigma mapping-report` turns into reports/mapping.md. The mapped files and OpenSTA's logs are left in build/mapping/LIBRARY.

## Tools

The project needs `signoff`, the sign-off command of this machine, and ngspice 45 with libngspice, OpenSTA (`sta`) and Yosys on PATH, with the sky130A and sky130_fd_sc_hdll kits under $PDK_ROOT. `signoff run signoff/NAME.toml` ends with one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

## Layout

| path | contents |
|---|---|
| clover_sigma/ | the package: kit, ngspice, pool, header, arcs, deck, measure, nominal, characterise, refine, pelgrom, taylor, montecarlo, interpolate, validate, pending, liberty, release, ring, ringdeck, ringsta, ringsum, ring_report, mapping, pathdeck, mapping_report, report, project, cli |
| decks/ | SPICE deck templates (arc, flop, pair, ring, path) |
| sta/ | OpenSTA scripts (ring.tcl, the opened ring, and design.tcl, the mapped counter) |
| synth/ | the small design, its Yosys script and the techmap file |
| config/ | libraries, cells, the CI sample, seeds, sample counts, engine limits, the CI budget table |
| signoff/ | signoff configurations, the locked limits, and pending |
| liberty/ | what the last `make lib` wrote: the libraries, the same with every sigma table as built in liberty/CORNER/unfiltered (not for release), the fitted mismatch law, the figures of the off-grid check and the mid-table gate with the samples that CI reruns, the sigma refinement's leftovers, the constraint check's figures (liberty/CORNER/constraints), the committed Monte Carlo rings with their figures (liberty/CORNER/ring), and the mapped design's timed-path figures (liberty/CORNER/mapping) |
| reports/ | short reports, each naming its run |
| doc/ | design notes and the design review table |
| tests/ | unit tests; tests/cases holds our own inputs, tests/fixtures files taken from elsewhere, tests/faults planted patches, tests/bench the benchmark |

## Status

The threshold mismatch law of nfet_01v8, pfet_01v8_hvt, pfet_01v8 and special_nfet_01v8 is fitted from our own pair decks and held to the cells' own sizes by the held-out gate. nand3_2, a21oi_1, mux2_1, xor2_1 and clkinv_4 of both libraries are characterised at tt_025C_1v80, every edge from rest, with LVF from the sensitivity route on each cell's own sigma index, held by the validation gate, the off-grid check and the mid-table gate on every one of them, and all five carry their sigma in the release. clkinv_4's sigma came back with run main-20261221-2135, whose six rounds of sigma refinement closed the sharp bend of its fall_transition sigma at slow inputs and heavy loads. The route also reports its second-order terms on the 3 x 3 subgrid (reports/sigma-routes.md). Two rings per library, 13 clkinv_4 and a mixed ring of the five cells, are held at transistor level by the ring gates: OpenSTA's period within 10%, the kit's path sum of the LVF sigmas and the device-level sum each within 10% of the sigma of 2000 Monte Carlo rings, and the paired slope within 0.95 to 1.05 (reports/ring.md). dfrtp_1 of both libraries carries its CLK to Q and RESET_B to Q tables, its setup, hold, recovery, removal and pulse-width constraints by bisection on an index that gains points where a table between its points misses, each table held at two points that no bisection of it ran to 5% of a direct bisection or 2 ps, and its pin capacitance (reports/flop.md). In sky130_fd_sc_hd its CLK to Q and RESET_B to Q arcs also carry sigma by the sensitivity route (run main-20261221-flop2), held by the same gates as the combinational cells. The counter of synth/ maps onto both libraries, OpenSTA reads it and its SDF with no warning, and its worst path agrees with a transistor-level testbench of that path within 10% in CI (reports/mapping.md). The hdll flop's sigma, the constraints' sigma and every other cell, arc, corner and part of the design that is not built yet stands in signoff/pending, which `make check` prints. So does every sigma table that misses a gate, and the written library leaves out that arc's sigma groups.
