<!-- Written by python3 -m clover_sigma mapping-report from liberty/tt_025C_1v80/mapping/paths.csv of run mapping-main-20261222-0502; do not edit -->
# Mapped design

synth/counter.v is a 4-bit counter with an asynchronous active-low reset, an enable through a mux and a registered parity output. Yosys maps it onto each written library with `abc -g` onto the gate types that the cells implement, synth/cells_map.v maps those gates to cells, and `dfflibmap` maps the flops to dfrtp_1. OpenSTA reads each library, the mapped netlist and an SDF file written from them with no warning and no error.

Every figure below comes from run mapping-main-20261222-0502, which timed the unfiltered tables of run main-20261221-2135. The worst register-to-register path is then built alone at transistor level from the extracted cells. The launch flop leaves reset and launches a rising Q on one clock edge, or clocks a 1 in first and launches a falling Q on the next edge. Each cell of the path has its side inputs tied to the values that OpenSTA's path implies, and each path net is loaded by copies of its fanout cells. Where the path leaves a side input free (an A0 or A1 of mux2_1), every tie is run and the slowest arrival is taken, as the Liberty writer takes the slowest side state. The gate holds OpenSTA's arrival within 10% of the transistor-level one.

## Mapped netlists

| library | cells | clkinv_4 | nand3_2 | a21oi_1 | mux2_1 | xor2_1 | dfrtp_1 |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | 18 | 3 | 3 | 0 | 1 | 6 | 5 |
| sky130_fd_sc_hdll | 18 | 3 | 3 | 0 | 1 | 6 | 5 |

abc used no gate that maps to a21oi_1 in this design.

## Timed path

| library | launch | path | side inputs | OpenSTA (ps) | sum of table delays (ps) | transistor level (ps) | error | gate |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | rise | `_27_/CLK _27_/Q _17_/A _17_/Y _18_/A _18_/Y _20_/B _20_/Y _21_/A _21_/Y _22_/B _22_/Y _24_/B _24_/X _30_/D` | `_17_:B=1,C=1 _18_:- _20_:A=1,C=1 _21_:- _22_:A=1,C=1 _24_:A=0` | 973.762 | 973.761 | 950.510 | +2.45% | passes |
| sky130_fd_sc_hd | fall | `_27_/CLK _27_/Q _17_/A _17_/Y _18_/A _18_/Y _20_/B _20_/Y _21_/A _21_/Y _22_/B _22_/Y _24_/B _24_/X _30_/D` | `_17_:B=1,C=1 _18_:- _20_:A=1,C=1 _21_:- _22_:A=1,C=1 _24_:A=0` | 949.623 | 949.624 | 940.219 | +1.00% | passes |
| sky130_fd_sc_hdll | rise | `_27_/CLK _27_/Q _14_/A _14_/X _25_/A1 _25_/X _28_/D` | `_14_:B=1 _25_:A0=1,S=1` | 965.842 | 965.842 | 961.581 | +0.44% | passes |
| sky130_fd_sc_hdll | fall | `_27_/CLK _27_/Q _14_/A _14_/X _25_/A1 _25_/X _28_/D` | `_14_:B=0 _25_:A0=1,S=1` | 1077.385 | 1077.385 | 1050.951 | +2.52% | passes |

The error is that of OpenSTA's arrival, in percent of the transistor-level arrival. The sum of table delays is our own bilinear reading of each cell's table at OpenSTA's slew and load.

## Path sigma

POCV's path sigma and the Monte Carlo sigma are reported, not gated. The Monte Carlo testbenches run the kit's tt_mm section with the slowest ties, one sample a deck.

| library | launch | POCV sigma (ps) | samples | base seed | Monte Carlo mean (ps) | Monte Carlo sigma (ps) | POCV against Monte Carlo |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | rise | 14.6643 | 200 | 33107 | 952.289 | 15.0500 | -2.6% |
| sky130_fd_sc_hd | fall | 12.2394 | 200 | 33107 | 939.815 | 14.3468 | -14.7% |
| sky130_fd_sc_hdll | rise | none | 200 | 33107 | 963.484 | 20.5042 | - |
| sky130_fd_sc_hdll | fall | none | 200 | 33107 | 1052.906 | 18.9019 | - |

OpenSTA's POCV gives no figure where a stage of the path carries no sigma or a listed miss, because it would time that stage with a sigma of zero:

- sky130_fd_sc_hdll, rise launch: `_27_ (sky130_fd_sc_hdll__dfrtp_1 CLK-Q<rising_edge>@(D&RESET_B)) carries no sigma`.
- sky130_fd_sc_hdll, fall launch: `_27_ (sky130_fd_sc_hdll__dfrtp_1 CLK-Q<rising_edge>@(!D&RESET_B)) carries no sigma`.
