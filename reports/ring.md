<!-- Written by python3 -m clover_sigma ring-report from the committed ring files of run ring-main-20261222-1712; do not edit -->
# Rings

Two rings of each library ran at transistor level from the extracted netlists: 13 clkinv_4, and a ring of 13 stages of the five combinational cells. Each stage drives only the next stage's ring pin. Every figure below comes from run ring-main-20261222-1712, which judged the unfiltered sigma tables of run main-20261221-2135. The Monte Carlo rings ran the kit's tt_mm section, one ring a deck, seed C.

The kit's path sum of the LVF sigmas is read from the released tables alone, at the slews and loads that OpenSTA propagates around the opened ring. Each of the 2N stage-edges adds its delay sigma and the next stage's NLDM slope times its transition sigma, which it hands on through its slew, with full correlation between the two. The sum is the root-sum-square of those terms. The device-level sum adds each device's signed effect on the period over its stage's rise and fall delays and, through its output transition and the next stage's slope, over the next stage's delays, before squaring. Its per-device terms come from the sensitivity route at OpenSTA's points. The paired slope is that of each Monte Carlo ring's simulated period shift against the shift that its own drawn delvto values predict through the same terms.

## Gates

| library | ring | period, transistor (ps) | OpenSTA (ps) | error | Monte Carlo sigma (ps) | 95% interval (ps) | kit's path sum (ps) | error | device-level sum (ps) | error | paired slope | correlation |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | 13 clkinv_4 | 1013.0 | 993.0 | -1.97% | 6.930 | 6.722 to 7.152 | 6.748 | -2.6% | 7.041 | +1.6% | 1.0029 | 0.9987 |
| sky130_fd_sc_hd | 13 mixed stages | 2894.0 | 3076.4 | +6.30% | 23.777 | 23.063 to 24.538 | 24.504 | +3.1% | 24.235 | +1.9% | 0.9879 | 0.9925 |
| sky130_fd_sc_hdll | 13 clkinv_4 | 1168.9 | 1133.7 | -3.01% | 8.096 | 7.853 to 8.355 | 7.477 | -7.7% | 7.880 | -2.7% | 1.0220 | 0.9988 |
| sky130_fd_sc_hdll | 13 mixed stages | 3343.2 | 3418.1 | +2.24% | 27.519 | 26.692 to 28.400 | 28.391 | +3.2% | 28.007 | +1.8% | 0.9786 | 0.9917 |

The bounds are 10% on the period against OpenSTA and on both sums against the Monte Carlo sigma, and 0.95 to 1.05 on the paired slope. Each Monte Carlo sigma rests on 2000 rings.

## Other sums, reported and not gated

The plain sum is the root-sum-square of the 2N stage-edge LVF delay sigmas at OpenSTA's slews, which is what OpenSTA's POCV mode gives along the opened ring (its own figure is in the next column). The same sum at the slews measured in the nominal ring follows it. The rise-plus-fall sum adds each stage's two terms of the kit's path sum before squaring, as if a stage's rise and fall moved together. Errors are of the Monte Carlo sigma.

| library | ring | plain (ps) | POCV, OpenSTA (ps) | error | plain at measured slews (ps) | error | rise plus fall (ps) | error |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | 13 clkinv_4 | 5.171 | 5.171 | -25.4% | 5.221 | -24.7% | 7.922 | +14.3% |
| sky130_fd_sc_hd | 13 mixed stages | 22.809 | 22.809 | -4.1% | 22.482 | -5.4% | 33.737 | +41.9% |
| sky130_fd_sc_hdll | 13 clkinv_4 | 5.691 | 5.691 | -29.7% | 5.742 | -29.1% | 8.855 | +9.4% |
| sky130_fd_sc_hdll | 13 mixed stages | 26.080 | 26.080 | -5.2% | 25.683 | -6.7% | 39.031 | +41.8% |

OpenSTA's POCV mode gives the plain sum, which carries no transition sigma, so the spread that an edge hands to the next stage through its slew is missing from it. It lies between -29.7% and -4.1% of the Monte Carlo sigma here, and is furthest off on the sky130_fd_sc_hdll 13 clkinv_4 ring. Every figure here reads the unfiltered tables, which equal the released ones on every arc that signoff/pending does not list. The released libraries leave out the sigma of every listed arc, so neither sum has a figure through those stages.

## Stage-edges in the Monte Carlo rings

The period variance of a ring is the sum of its stage-edge delay variances and of twice the covariances between them. The table splits the covariance into the part that each edge shares with the edge it hands on and the rest, which is the period variance less the other two columns.

| library | ring | period variance (ps²) | stage-edge variances (ps²) | covariance handed on, twice (ps²) | other covariance, twice (ps²) | listed misses on the ring |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | 13 clkinv_4 | 48.03 | 32.51 | +17.20 | -1.68 | none |
| sky130_fd_sc_hd | 13 mixed stages | 565.36 | 543.41 | +55.22 | -33.26 | none |
| sky130_fd_sc_hdll | 13 clkinv_4 | 65.55 | 41.36 | +22.87 | +1.32 | none |
| sky130_fd_sc_hdll | 13 mixed stages | 757.31 | 711.95 | +51.42 | -6.06 | none |

Each ring's stage-edges, with OpenSTA's point, the LVF delay and transition sigmas there, the next stage's slope, the edge's term of the kit's path sum, the route's own sigma, and the nominal and Monte Carlo figures of the ring, are in liberty/tt_025C_1v80/ring/LIBRARY__RING__edges.csv.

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

Each panel is a histogram of one ring's Monte Carlo periods, with the normal of the kit's path sum drawn over it about the sample's mean.
