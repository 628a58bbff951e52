<!-- Written by python3 -m clover_sigma ring-report from the committed ring files of run ring-main-20261221-2135; do not edit -->
# Rings

Two rings of each library ran at transistor level from the extracted netlists: 13 clkinv_4, and a ring of 13 stages of the five combinational cells. Each stage drives only the next stage's ring pin. Every figure below comes from run ring-main-20261221-2135, which judged the unfiltered sigma tables of run main-20261221-2135. The Monte Carlo rings ran the kit's tt_mm section, one ring a deck, seed C.

The gated sum is the device-level one. Each device's signed effect on the period is added over its stage's rise and fall delays and, through its stage's output transition and the next stage's NLDM slope, over the next stage's delays, before squaring. The per-device terms come from the sensitivity route at the slews and loads that OpenSTA propagates around the opened ring. The paired slope is that of each Monte Carlo ring's simulated period shift against the shift that its own drawn delvto values predict through the same terms.

## Gates

| library | ring | period, transistor (ps) | OpenSTA (ps) | error | Monte Carlo sigma (ps) | 95% interval (ps) | device-level sum (ps) | error | paired slope | correlation |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | 13 clkinv_4 | 1013.0 | 993.0 | -1.97% | 7.031 | 6.621 to 7.497 | 7.041 | +0.1% | 0.9985 | 0.9987 |
| sky130_fd_sc_hd | 13 mixed stages | 2894.0 | 3076.4 | +6.30% | 22.353 | 21.048 to 23.832 | 24.235 | +8.4% | 0.9806 | 0.9911 |
| sky130_fd_sc_hdll | 13 clkinv_4 | 1168.9 | 1133.7 | -3.01% | 8.155 | 7.679 to 8.695 | 7.880 | -3.4% | 1.0261 | 0.9989 |
| sky130_fd_sc_hdll | 13 mixed stages | 3343.2 | 3418.1 | +2.24% | 28.564 | 26.897 to 30.454 | 28.007 | -2.0% | 0.9724 | 0.9923 |

The bounds are 10% on the period against OpenSTA and on the device-level sum against the Monte Carlo sigma, and 0.95 to 1.05 on the paired slope. Each Monte Carlo sigma rests on 500 rings.

## Other sums, reported and not gated

The plain sum is the root-sum-square of the 2N stage-edge LVF delay sigmas at OpenSTA's slews, which is what OpenSTA's POCV mode gives along the opened ring (its own figure is in the next column). The same sum at the slews measured in the nominal ring follows it. The coupled sum adds each stage-edge's transition sigma times the next stage's slope to its delay sigma with full correlation, and the rise-plus-fall sum adds each stage's two coupled terms before squaring. Errors are of the Monte Carlo sigma.

| library | ring | plain (ps) | POCV, OpenSTA (ps) | error | plain at measured slews (ps) | error | coupled (ps) | error | rise plus fall (ps) | error |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | 13 clkinv_4 | 5.171 | 5.171 | -26.5% | 5.221 | -25.7% | 6.748 | -4.0% | 7.922 | +12.7% |
| sky130_fd_sc_hd | 13 mixed stages | 22.809 | 22.809 | +2.0% | 22.482 | +0.6% | 24.504 | +9.6% | 33.737 | +50.9% |
| sky130_fd_sc_hdll | 13 clkinv_4 | 5.691 | 5.691 | -30.2% | 5.742 | -29.6% | 7.477 | -8.3% | 8.855 | +8.6% |
| sky130_fd_sc_hdll | 13 mixed stages | 26.080 | 26.080 | -8.7% | 25.683 | -10.1% | 28.391 | -0.6% | 39.031 | +36.6% |

A user who times one of these rings with OpenSTA's POCV mode gets the plain sum. It lies between -30.2% and +2.0% of the Monte Carlo sigma here, and is furthest off on the sky130_fd_sc_hdll 13 clkinv_4 ring. POCV carries no transition sigma, so the spread that an edge hands to the next stage through its slew is missing from it. Every figure here reads the unfiltered tables. The released libraries leave out the sigma of every arc listed in signoff/pending, so POCV on them has no sigma at all through those stages.

## Stage-edges in the Monte Carlo rings

The period variance of a ring is the sum of its stage-edge delay variances and of twice the covariances between them. The table splits the covariance into the part that each edge shares with the edge it hands on and the rest, which is the period variance less the other two columns.

| library | ring | period variance (ps²) | stage-edge variances (ps²) | covariance handed on, twice (ps²) | other covariance, twice (ps²) | listed misses on the ring |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | 13 clkinv_4 | 49.44 | 33.18 | +17.21 | -0.95 | none |
| sky130_fd_sc_hd | 13 mixed stages | 499.67 | 528.86 | +60.13 | -89.32 | none |
| sky130_fd_sc_hdll | 13 clkinv_4 | 66.51 | 40.71 | +22.08 | +3.71 | none |
| sky130_fd_sc_hdll | 13 mixed stages | 815.92 | 722.35 | +59.42 | +34.16 | none |

Each ring's stage-edges, with OpenSTA's point, the LVF sigma there, the route's own sigma, and the nominal and Monte Carlo figures of the ring, are in liberty/tt_025C_1v80/ring/LIBRARY__RING__edges.csv.

## Compositions

13 clkinv_4, with the arc that the ties select in each library:

| stage | cell | ring pin | tied pins | arc in sky130_fd_sc_hd | arc in sky130_fd_sc_hdll |
|---|---|---|---|---|---|
| 0 | clkinv_4 | A | - | A-Y | A-Y |
| 1 | clkinv_4 | A | - | A-Y | A-Y |
| 2 | clkinv_4 | A | - | A-Y | A-Y |
| 3 | clkinv_4 | A | - | A-Y | A-Y |
| 4 | clkinv_4 | A | - | A-Y | A-Y |
| 5 | clkinv_4 | A | - | A-Y | A-Y |
| 6 | clkinv_4 | A | - | A-Y | A-Y |
| 7 | clkinv_4 | A | - | A-Y | A-Y |
| 8 | clkinv_4 | A | - | A-Y | A-Y |
| 9 | clkinv_4 | A | - | A-Y | A-Y |
| 10 | clkinv_4 | A | - | A-Y | A-Y |
| 11 | clkinv_4 | A | - | A-Y | A-Y |
| 12 | clkinv_4 | A | - | A-Y | A-Y |

13 mixed stages, with the arc that the ties select in each library:

| stage | cell | ring pin | tied pins | arc in sky130_fd_sc_hd | arc in sky130_fd_sc_hdll |
|---|---|---|---|---|---|
| 0 | nand3_2 | A | B=1 C=1 | A-Y | A-Y@(B&C) |
| 1 | a21oi_1 | A1 | A2=1 B1=0 | A1-Y | A1-Y@(A2&!B1) |
| 2 | xor2_1 | A | B=1 | A-X[negative_unate] | A-X@(B) |
| 3 | mux2_1 | A0 | A1=0 S=0 | A0-X | A0-X@(!A1&!S) |
| 4 | clkinv_4 | A | - | A-Y | A-Y |
| 5 | nand3_2 | C | A=1 B=1 | C-Y | C-Y@(A&B) |
| 6 | a21oi_1 | B1 | A1=0 A2=0 | B1-Y | B1-Y@(!A1&!A2) |
| 7 | xor2_1 | B | A=1 | B-X[negative_unate] | B-X@(A) |
| 8 | mux2_1 | A1 | A0=0 S=1 | A1-X | A1-X@(!A0&S) |
| 9 | clkinv_4 | A | - | A-Y | A-Y |
| 10 | nand3_2 | B | A=1 C=1 | B-Y | B-Y@(A&C) |
| 11 | a21oi_1 | A2 | A1=1 B1=0 | A2-Y | A2-Y@(A1&!B1) |
| 12 | xor2_1 | A | B=1 | A-X[negative_unate] | A-X@(B) |

![Ring periods](ring.png)

Each panel is a histogram of one ring's Monte Carlo periods, with the normal of the gated device-level sum drawn over it about the sample's mean.
