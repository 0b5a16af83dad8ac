# Characterisation run baseline

Written by `pinor characterize` for run `baseline` from commit 68d5af7a103b with 8 workers. Times are ngspice wall seconds on one core, model loads included: a deck holds one cell's points for one round, and a pin pair takes its transients' own seconds and an equal share a point of the rest of each deck.
The worst unseen point of a pin pair is the one whose interpolation error is the largest share of its bound (5 % or 2 ps, whichever is larger), over every side state and the largest-of-states table.
The floor of a pin pair is the ngspice time of its final grid points alone, each replayed once at the settings of its last run in one deck a cell, less that deck's model load (timed by a deck of the cell without points), with one model load a worker shared over all points.

In all, 60121 points took 5186 ngspice seconds (0.086 s a point) and the run took 1259 s of wall time. 416 points ran again for too few maximum steps and 938 for a short window. The largest deck peaked at 114 MB.
The floor of the 101 written tables is 1939 s, so they took 2.64 times their floor.

| library | corner | cell | arc | states | grid | worst unseen share of bound | worst unseen (%) | worst unseen (ps) | points | s per point | ratio to floor | peak MB | re-runs | late retries | outcome |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| hd | ff | sky130_fd_sc_hd__inv_1 | A->Y | 1 | 12x14 | 0.47 | 2.34 | 1.763 | 496 | 0.067 | 6.25 | 78 | 3 | 0 | written |
| hd | ff | sky130_fd_sc_hd__buf_1 | A->X | 1 | 12x8 | 0.39 | 2.85 | 0.788 | 286 | 0.113 | 7.73 | 78 | 3 | 0 | written |
| hd | ff | sky130_fd_sc_hd__nand2_1 | A->Y | 1 | 12x11 | 0.45 | 2.26 | 21.612 | 391 | 0.048 | 4.17 | 80 | 2 | 0 | written |
| hd | ff | sky130_fd_sc_hd__nand2_1 | B->Y | 1 | 12x12 | 0.44 | 2306.38 | 0.880 | 426 | 0.059 | 5.73 | 80 | 2 | 0 | written |
| hd | ff | sky130_fd_sc_hd__nand3_2 | A->Y | 1 | 12x11 | 0.29 | 1.75 | 0.574 | 391 | 0.072 | 2.97 | 81 | 3 | 0 | written |
| hd | ff | sky130_fd_sc_hd__nand3_2 | B->Y | 1 | 12x11 | 0.48 | 2.40 | 21.854 | 391 | 0.075 | 2.83 | 81 | 2 | 0 | written |
| hd | ff | sky130_fd_sc_hd__nand3_2 | C->Y | 1 | 12x11 | 0.46 | 2.32 | 21.162 | 391 | 0.087 | 2.72 | 81 | 2 | 0 | written |
| hd | ff | sky130_fd_sc_hd__a21oi_4 | A1->Y | 1 | 12x11 | 0.34 | 1.70 | 0.686 | 391 | 0.127 | 2.29 | 85 | 3 | 0 | written |
| hd | ff | sky130_fd_sc_hd__a21oi_4 | A2->Y | 1 | 12x11 | 0.41 | 2.04 | 0.995 | 391 | 0.147 | 2.16 | 85 | 3 | 1 | written |
| hd | ff | sky130_fd_sc_hd__a21oi_4 | B1->Y | 3 | 15x14 | 0.43 | 2.14 | 0.983 | 1857 | 0.140 | 2.57 | 85 | 12 | 0 | written |
| hd | ff | sky130_fd_sc_hd__mux2i_1 | A0->Y | 2 | 12x11 | 0.48 | 3.00 | 0.969 | 782 | 0.057 | 2.77 | 84 | 4 | 14 | written |
| hd | ff | sky130_fd_sc_hd__mux2i_1 | A1->Y | 2 | 12x11 | 0.48 | 3.00 | 0.969 | 782 | 0.057 | 2.51 | 84 | 4 | 14 | written |
| hd | ff | sky130_fd_sc_hd__mux2i_1 | S->Y | 2 | 12x10 | 0.47 | 2.34 | 13.068 | 712 | 0.077 | 2.46 | 84 | 4 | 14 | written |
| hd | ff | sky130_fd_sc_hd__o22ai_1 | A1->Y | 3 | 12x11 | 0.38 | 2.76 | 0.766 | 1173 | 0.047 | 2.08 | 114 | 7 | 21 | written |
| hd | ff | sky130_fd_sc_hd__o22ai_1 | A2->Y | 3 | 12x13 | 0.47 | 3.64 | 0.939 | 1383 | 0.047 | 2.63 | 114 | 8 | 21 | written |
| hd | ff | sky130_fd_sc_hd__o22ai_1 | B1->Y | 3 | 12x11 | 0.41 | 2.24 | 0.829 | 1173 | 0.044 | 2.09 | 114 | 7 | 18 | written |
| hd | ff | sky130_fd_sc_hd__o22ai_1 | B2->Y | 3 | 13x13 | 0.38 | 1.89 | 0.918 | 1497 | 0.049 | 2.65 | 114 | 8 | 17 | written |
| hd | ss | sky130_fd_sc_hd__inv_1 | A->Y | 1 | 12x11 | 0.48 | 2.42 | 11.538 | 391 | 0.081 | 5.45 | 78 | 3 | 0 | written |
| hd | ss | sky130_fd_sc_hd__buf_1 | A->X | 1 | 12x7 | 0.24 | 1.20 | 0.889 | 251 | 0.206 | 4.87 | 78 | 2 | 7 | written |
| hd | ss | sky130_fd_sc_hd__nand2_1 | A->Y | 1 | 12x10 | 0.53 | 2.64 | 26.680 | 356 | 0.091 | 3.85 | 79 | 2 | 0 | written |
| hd | ss | sky130_fd_sc_hd__nand2_1 | B->Y | 1 | 13x8 | 0.42 | 2.12 | 23.553 | 309 | 0.099 | 3.16 | 79 | 2 | 2 | written |
| hd | ss | sky130_fd_sc_hd__nand3_2 | A->Y | 1 | 12x10 | 0.51 | 2.53 | 23.916 | 356 | 0.128 | 2.02 | 81 | 1 | 0 | written |
| hd | ss | sky130_fd_sc_hd__nand3_2 | B->Y | 1 | 13x9 | 0.50 | 2.50 | 40.881 | 347 | 0.138 | 1.84 | 81 | 1 | 1 | written |
| hd | ss | sky130_fd_sc_hd__nand3_2 | C->Y | 1 | 13x8 | 0.37 | 1.87 | 8.255 | 309 | 0.153 | 1.81 | 81 | 1 | 2 | written |
| hd | ss | sky130_fd_sc_hd__a21oi_4 | A1->Y | 1 | 12x7 | 0.54 | 2.70 | 48.659 | 251 | 0.332 | 1.73 | 83 | 3 | 2 | written |
| hd | ss | sky130_fd_sc_hd__a21oi_4 | A2->Y | 1 | 12x7 | 0.46 | 2.29 | 41.230 | 251 | 0.371 | 1.99 | 83 | 3 | 4 | written |
| hd | ss | sky130_fd_sc_hd__a21oi_4 | B1->Y | 3 | 13x9 | 0.46 | 2.31 | 13.410 | 1041 | 0.289 | 2.06 | 83 | 12 | 7 | written |
| hd | ss | sky130_fd_sc_hd__mux2i_1 | A0->Y | 2 | 13x7 | 0.41 | 2.03 | 35.414 | 542 | 0.142 | 1.96 | 85 | 2 | 25 | written |
| hd | ss | sky130_fd_sc_hd__mux2i_1 | A1->Y | 2 | 13x7 | 0.41 | 2.03 | 35.403 | 542 | 0.142 | 2.23 | 85 | 2 | 25 | written |
| hd | ss | sky130_fd_sc_hd__mux2i_1 | S->Y | 2 | 13x7 | 0.31 | 1.53 | 29.666 | 542 | 0.178 | 2.31 | 85 | 2 | 24 | written |
| hd | ss | sky130_fd_sc_hd__o22ai_1 | A1->Y | 3 | 12x7 | 0.35 | 1.75 | 30.386 | 753 | 0.127 | 2.09 | 102 | 4 | 40 | written |
| hd | ss | sky130_fd_sc_hd__o22ai_1 | A2->Y | 3 | 13x7 | 0.36 | 1.80 | 31.064 | 813 | 0.118 | 2.11 | 102 | 5 | 39 | written |
| hd | ss | sky130_fd_sc_hd__o22ai_1 | B1->Y | 3 | 13x7 | 0.41 | 2.03 | 34.512 | 813 | 0.114 | 2.13 | 102 | 4 | 36 | written |
| hd | ss | sky130_fd_sc_hd__o22ai_1 | B2->Y | 3 | 13x7 | 0.42 | 2.08 | 35.072 | 813 | 0.106 | 2.15 | 102 | 5 | 34 | written |
| hd | tt | sky130_fd_sc_hd__inv_1 | A->Y | 1 | 13x15 | 0.36 | 2.68 | 0.721 | 575 | 0.062 | 7.36 | 79 | 3 | 0 | written |
| hd | tt | sky130_fd_sc_hd__buf_1 | A->X | 1 | 12x7 | 0.36 | 1.80 | 1.619 | 251 | 0.128 | 7.58 | 78 | 3 | 0 | written |
| hd | tt | sky130_fd_sc_hd__nand2_1 | A->Y | 1 | 12x13 | 0.52 | 3.29 | 1.031 | 461 | 0.056 | 5.37 | 80 | 2 | 0 | written |
| hd | tt | sky130_fd_sc_hd__nand2_1 | B->Y | 1 | 13x12 | 0.44 | 2.19 | 23.214 | 461 | 0.058 | 5.38 | 80 | 2 | 0 | written |
| hd | tt | sky130_fd_sc_hd__nand3_2 | A->Y | 1 | 12x12 | 0.58 | 2.96 | 1.152 | 426 | 0.070 | 2.74 | 81 | 2 | 0 | written |
| hd | tt | sky130_fd_sc_hd__nand3_2 | B->Y | 1 | 12x12 | 0.45 | 2.23 | 1.249 | 426 | 0.073 | 2.09 | 81 | 2 | 0 | written |
| hd | tt | sky130_fd_sc_hd__nand3_2 | C->Y | 1 | 13x11 | 0.56 | 2.82 | 23.801 | 423 | 0.094 | 3.31 | 81 | 2 | 0 | written |
| hd | tt | sky130_fd_sc_hd__a21oi_4 | A1->Y | 1 | 12x10 | 0.46 | 2.30 | 2.043 | 356 | 0.145 | 2.08 | 83 | 3 | 0 | written |
| hd | tt | sky130_fd_sc_hd__a21oi_4 | A2->Y | 1 | 12x10 | 0.43 | 2.15 | 2.472 | 356 | 0.166 | 2.73 | 83 | 3 | 2 | written |
| hd | tt | sky130_fd_sc_hd__a21oi_4 | B1->Y | 3 | 14x12 | 0.61 | 16.24 | 1.228 | 1488 | 0.160 | 2.67 | 83 | 12 | 0 | written |
| hd | tt | sky130_fd_sc_hd__mux2i_1 | A0->Y | 2 | 12x11 | 0.69 | 3.59 | 1.370 | 782 | 0.063 | 2.76 | 84 | 4 | 14 | written |
| hd | tt | sky130_fd_sc_hd__mux2i_1 | A1->Y | 2 | 12x11 | 0.68 | 3.59 | 1.369 | 782 | 0.063 | 2.48 | 84 | 4 | 14 | written |
| hd | tt | sky130_fd_sc_hd__mux2i_1 | S->Y | 2 | 12x7 | 0.42 | 2.08 | 3.469 | 502 | 0.092 | 2.84 | 84 | 4 | 14 | written |
| hd | tt | sky130_fd_sc_hd__o22ai_1 | A1->Y | 3 | 12x7 | 0.50 | 2.50 | 14.405 | 753 | 0.061 | 2.59 | 102 | 7 | 21 | written |
| hd | tt | sky130_fd_sc_hd__o22ai_1 | A2->Y | 3 | 13x11 | 0.56 | 3.18 | 1.125 | 1269 | 0.056 | 2.82 | 102 | 8 | 21 | written |
| hd | tt | sky130_fd_sc_hd__o22ai_1 | B1->Y | 3 | 12x7 | 0.55 | 2.73 | 15.743 | 753 | 0.058 | 2.21 | 102 | 7 | 21 | written |
| hd | tt | sky130_fd_sc_hd__o22ai_1 | B2->Y | 3 | 13x12 | 0.54 | 10.68 | 1.076 | 1383 | 0.050 | 2.68 | 102 | 8 | 18 | written |
| hdll | ff | sky130_fd_sc_hdll__inv_1 | A->Y | 1 | 12x13 | 0.41 | 17.49 | 0.818 | 461 | 0.067 | 12.13 | 79 | 3 | 0 | written |
| hdll | ff | sky130_fd_sc_hdll__buf_1 | A->X | 1 | 12x7 | 0.38 | 1.91 | 0.958 | 251 | 0.117 | 8.00 | 78 | 4 | 0 | written |
| hdll | ff | sky130_fd_sc_hdll__nand2_1 | A->Y | 1 | 12x11 | 0.44 | 2.22 | 22.494 | 391 | 0.049 | 5.40 | 79 | 3 | 0 | written |
| hdll | ff | sky130_fd_sc_hdll__nand2_1 | B->Y | 1 | 12x11 | 0.43 | 2.17 | 22.155 | 391 | 0.049 | 5.37 | 79 | 3 | 0 | written |
| hdll | ff | sky130_fd_sc_hdll__nand3_2 | A->Y | 1 | 12x9 | 0.56 | 2.82 | 2.985 | 321 | 0.050 | 4.42 | 81 | 3 | 0 | written |
| hdll | ff | sky130_fd_sc_hdll__nand3_2 | B->Y | 1 | 12x9 | 0.56 | 2.80 | 2.852 | 321 | 0.051 | 3.86 | 81 | 3 | 0 | written |
| hdll | ff | sky130_fd_sc_hdll__nand3_2 | C->Y | 1 | 12x9 | 0.46 | 2.28 | 18.716 | 321 | 0.051 | 3.96 | 81 | 2 | 0 | written |
| hdll | ff | sky130_fd_sc_hdll__a21oi_4 | A1->Y | 1 | 12x9 | 0.32 | 1.61 | 1.291 | 321 | 0.043 | 2.98 | 86 | 3 | 0 | written |
| hdll | ff | sky130_fd_sc_hdll__a21oi_4 | A2->Y | 1 | 12x9 | 0.35 | 1.74 | 1.255 | 321 | 0.062 | 4.16 | 86 | 3 | 1 | written |
| hdll | ff | sky130_fd_sc_hdll__a21oi_4 | B1->Y | 3 | 15x12 | - | - | - | 1593 | 0.046 | - | 86 | 12 | 0 | left out: grid reached 15 points an axis without meeting the refinement bound: rise_transition state 2 at ramp 0.142454 ns, load 0.000500 pF: 3.01 % (1.918 ps) |
| hdll | ff | sky130_fd_sc_hdll__mux2i_1 | A0->Y | 2 | 12x7 | 0.56 | 2.82 | 2.169 | 502 | 0.063 | 3.07 | 84 | 4 | 14 | written |
| hdll | ff | sky130_fd_sc_hdll__mux2i_1 | A1->Y | 2 | 12x7 | 0.56 | 2.82 | 2.171 | 502 | 0.063 | 3.09 | 84 | 4 | 14 | written |
| hdll | ff | sky130_fd_sc_hdll__mux2i_1 | S->Y | 2 | 12x7 | 0.39 | 1.93 | 8.083 | 502 | 0.079 | 3.20 | 84 | 4 | 14 | written |
| hdll | ff | sky130_fd_sc_hdll__o22ai_1 | A1->Y | 3 | 12x7 | 0.49 | 2.46 | 10.019 | 753 | 0.050 | 2.70 | 102 | 6 | 21 | written |
| hdll | ff | sky130_fd_sc_hdll__o22ai_1 | A2->Y | 3 | 12x10 | 0.54 | 2.70 | 10.731 | 1068 | 0.048 | 2.95 | 102 | 8 | 21 | written |
| hdll | ff | sky130_fd_sc_hdll__o22ai_1 | B1->Y | 3 | 12x7 | 0.52 | 2.58 | 10.588 | 753 | 0.049 | 2.75 | 102 | 6 | 20 | written |
| hdll | ff | sky130_fd_sc_hdll__o22ai_1 | B2->Y | 3 | 13x11 | 0.57 | 2.84 | 11.347 | 1269 | 0.044 | 2.98 | 102 | 8 | 17 | written |
| hdll | ss | sky130_fd_sc_hdll__inv_1 | A->Y | 1 | 12x9 | 0.58 | 2.92 | 38.302 | 321 | 0.095 | 7.99 | 78 | 3 | 0 | written |
| hdll | ss | sky130_fd_sc_hdll__buf_1 | A->X | 1 | 11x7 | 0.54 | 2.68 | 2.203 | 231 | 0.165 | 6.28 | 78 | 2 | 3 | written |
| hdll | ss | sky130_fd_sc_hdll__nand2_1 | A->Y | 1 | 12x9 | 0.56 | 2.79 | 45.636 | 321 | 0.073 | 3.51 | 80 | 2 | 0 | written |
| hdll | ss | sky130_fd_sc_hdll__nand2_1 | B->Y | 1 | 13x8 | 0.40 | 2.00 | 30.848 | 309 | 0.086 | 3.73 | 80 | 2 | 1 | written |
| hdll | ss | sky130_fd_sc_hdll__nand3_2 | A->Y | 1 | 13x10 | 0.41 | 2.04 | 0.947 | 385 | 0.069 | 2.67 | 81 | 1 | 0 | written |
| hdll | ss | sky130_fd_sc_hdll__nand3_2 | B->Y | 1 | 13x9 | 0.36 | 1.81 | 8.614 | 347 | 0.084 | 2.86 | 81 | 1 | 1 | written |
| hdll | ss | sky130_fd_sc_hdll__nand3_2 | C->Y | 1 | 13x8 | 0.43 | 2.13 | 47.520 | 309 | 0.090 | 2.66 | 81 | 1 | 1 | written |
| hdll | ss | sky130_fd_sc_hdll__a21oi_4 | A1->Y | 1 | 13x7 | 0.44 | 2.20 | 20.416 | 271 | 0.085 | 2.44 | 83 | 3 | 2 | written |
| hdll | ss | sky130_fd_sc_hdll__a21oi_4 | A2->Y | 1 | 12x7 | 0.35 | 1.75 | 26.618 | 251 | 0.114 | 2.82 | 83 | 3 | 4 | written |
| hdll | ss | sky130_fd_sc_hdll__a21oi_4 | B1->Y | 3 | 13x8 | 0.34 | 1.69 | 9.470 | 927 | 0.087 | 2.62 | 83 | 12 | 4 | written |
| hdll | ss | sky130_fd_sc_hdll__mux2i_1 | A0->Y | 2 | 14x7 | 0.35 | 1.75 | 25.084 | 582 | 0.113 | 2.45 | 85 | 2 | 19 | written |
| hdll | ss | sky130_fd_sc_hdll__mux2i_1 | A1->Y | 2 | 14x7 | 0.35 | 1.75 | 25.080 | 582 | 0.111 | 2.39 | 85 | 2 | 19 | written |
| hdll | ss | sky130_fd_sc_hdll__mux2i_1 | S->Y | 2 | 12x7 | 0.46 | 2.30 | 0.970 | 502 | 0.157 | 2.60 | 85 | 2 | 21 | written |
| hdll | ss | sky130_fd_sc_hdll__o22ai_1 | A1->Y | 3 | 12x7 | 0.29 | 1.62 | 0.577 | 753 | 0.103 | 2.27 | 102 | 3 | 33 | written |
| hdll | ss | sky130_fd_sc_hdll__o22ai_1 | A2->Y | 3 | 13x7 | 0.33 | 2.18 | 0.666 | 813 | 0.100 | 2.43 | 102 | 5 | 33 | written |
| hdll | ss | sky130_fd_sc_hdll__o22ai_1 | B1->Y | 3 | 12x7 | 0.40 | 2.27 | 0.801 | 753 | 0.093 | 2.24 | 102 | 3 | 30 | written |
| hdll | ss | sky130_fd_sc_hdll__o22ai_1 | B2->Y | 3 | 14x7 | 0.36 | 1.78 | 24.200 | 873 | 0.083 | 2.28 | 102 | 5 | 25 | written |
| hdll | tt | sky130_fd_sc_hdll__inv_1 | A->Y | 1 | 12x13 | 0.40 | 2.00 | 0.808 | 461 | 0.061 | 5.75 | 78 | 3 | 0 | written |
| hdll | tt | sky130_fd_sc_hdll__buf_1 | A->X | 1 | 12x7 | 0.28 | 1.38 | 1.186 | 251 | 0.130 | 5.74 | 78 | 4 | 0 | written |
| hdll | tt | sky130_fd_sc_hdll__nand2_1 | A->Y | 1 | 12x10 | 0.47 | 2.33 | 21.845 | 356 | 0.052 | 5.54 | 79 | 2 | 0 | written |
| hdll | tt | sky130_fd_sc_hdll__nand2_1 | B->Y | 1 | 12x8 | 0.57 | 2.85 | 4.732 | 286 | 0.057 | 5.44 | 79 | 2 | 0 | written |
| hdll | tt | sky130_fd_sc_hdll__nand3_2 | A->Y | 1 | 12x10 | 0.54 | 2.69 | 4.143 | 356 | 0.050 | 3.87 | 81 | 3 | 0 | written |
| hdll | tt | sky130_fd_sc_hdll__nand3_2 | B->Y | 1 | 12x9 | 0.57 | 2.85 | 22.767 | 321 | 0.052 | 3.33 | 81 | 2 | 0 | written |
| hdll | tt | sky130_fd_sc_hdll__nand3_2 | C->Y | 1 | 12x8 | 0.55 | 2.75 | 22.148 | 286 | 0.055 | 3.58 | 81 | 2 | 0 | written |
| hdll | tt | sky130_fd_sc_hdll__a21oi_4 | A1->Y | 1 | 12x7 | 0.58 | 2.90 | 12.248 | 251 | 0.056 | 3.33 | 83 | 3 | 0 | written |
| hdll | tt | sky130_fd_sc_hdll__a21oi_4 | A2->Y | 1 | 12x7 | 0.49 | 2.46 | 9.734 | 251 | 0.070 | 3.96 | 83 | 3 | 2 | written |
| hdll | tt | sky130_fd_sc_hdll__a21oi_4 | B1->Y | 3 | 12x11 | 0.53 | 2.93 | 1.063 | 1173 | 0.056 | 3.01 | 83 | 14 | 1 | written |
| hdll | tt | sky130_fd_sc_hdll__mux2i_1 | A0->Y | 2 | 12x7 | 0.44 | 2.18 | 10.368 | 502 | 0.068 | 3.08 | 84 | 4 | 14 | written |
| hdll | tt | sky130_fd_sc_hdll__mux2i_1 | A1->Y | 2 | 12x7 | 0.44 | 2.18 | 10.367 | 502 | 0.069 | 3.06 | 84 | 4 | 14 | written |
| hdll | tt | sky130_fd_sc_hdll__mux2i_1 | S->Y | 2 | 12x7 | 0.31 | 1.95 | 0.630 | 502 | 0.086 | 3.19 | 84 | 4 | 14 | written |
| hdll | tt | sky130_fd_sc_hdll__o22ai_1 | A1->Y | 3 | 12x7 | 0.37 | 1.86 | 8.381 | 753 | 0.055 | 2.87 | 102 | 6 | 21 | written |
| hdll | tt | sky130_fd_sc_hdll__o22ai_1 | A2->Y | 3 | 12x7 | 0.41 | 2.06 | 9.037 | 753 | 0.054 | 2.82 | 102 | 8 | 21 | written |
| hdll | tt | sky130_fd_sc_hdll__o22ai_1 | B1->Y | 3 | 12x7 | 0.41 | 2.05 | 9.196 | 753 | 0.053 | 2.86 | 102 | 6 | 21 | written |
| hdll | tt | sky130_fd_sc_hdll__o22ai_1 | B2->Y | 3 | 12x7 | 0.45 | 2.27 | 9.871 | 753 | 0.054 | 2.92 | 102 | 8 | 19 | written |

## By library and corner

The ratio to the floor of a library and corner takes the tables whose floor was timed.

| library | corner | tables | points | ngspice s | s per point | ratio to floor | re-runs | late retries | largest deck peak MB |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| hd | ff | 17 | 12913 | 957 | 0.074 | 2.66 | 77 | 120 | 114 |
| hd | ss | 17 | 8680 | 1385 | 0.160 | 2.16 | 54 | 248 | 102 |
| hd | tt | 17 | 11447 | 945 | 0.083 | 2.82 | 76 | 125 | 102 |
| hdll | ff | 17 | 10041 | 537 | 0.053 | 3.55 | 79 | 122 | 102 |
| hdll | ss | 17 | 8530 | 845 | 0.099 | 2.65 | 52 | 196 | 102 |
| hdll | tt | 17 | 8510 | 517 | 0.061 | 3.36 | 78 | 127 | 102 |

## Falling entries

An entry falls when it is smaller than the entry at the next smaller load in its ramp row, and equal neighbours do not fall. The lists cover the cell_rise, cell_fall, rise_transition and fall_transition tables of every timing group of the written cells, Pinor's from this run and the kit's from its Liberty of the same corner for the same pin pairs.
Values and falls are in ps and loads in fF, and a fall in per cent is of the lower-load value. At each kit fall, Pinor's values are read at the same ramp and loads without interpolation, from the group that stands for the same side states as the kit's, judged by the meaning of its `when` and, for a unate group, its sense.

### hd ff

Pinor's tables hold 0 falling entries and the kit's hold 0.

### hd ss

Pinor's tables hold 10 falling entries and the kit's hold 0.

| source | cell | arc | state | table | ramp (ns) | load (fF) | next load (fF) | value (ps) | next value (ps) | fall (ps) | fall (%) |
|---|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|
| Pinor | sky130_fd_sc_hd__a21oi_4 | B1->Y | - | fall_transition | 1.7748 | 0.500 | 1.368 | 237.79 | 237.16 | 0.63 | 0.265 |
| Pinor | sky130_fd_sc_hd__a21oi_4 | B1->Y | - | fall_transition | 3.3874 | 0.500 | 1.368 | 428.29 | 424.76 | 3.53 | 0.824 |
| Pinor | sky130_fd_sc_hd__a21oi_4 | B1->Y | - | fall_transition | 3.3874 | 1.368 | 3.743 | 424.76 | 423.66 | 1.11 | 0.260 |
| Pinor | sky130_fd_sc_hd__a21oi_4 | B1->Y | - | fall_transition | 5.0000 | 0.500 | 1.368 | 613.40 | 607.02 | 6.38 | 1.040 |
| Pinor | sky130_fd_sc_hd__a21oi_4 | B1->Y | - | fall_transition | 5.0000 | 1.368 | 3.743 | 607.02 | 601.88 | 5.14 | 0.846 |
| Pinor | sky130_fd_sc_hd__a21oi_4 | B1->Y | A1&!A2 | fall_transition | 1.7748 | 0.500 | 1.368 | 237.79 | 237.16 | 0.63 | 0.265 |
| Pinor | sky130_fd_sc_hd__a21oi_4 | B1->Y | A1&!A2 | fall_transition | 3.3874 | 0.500 | 1.368 | 428.29 | 424.76 | 3.53 | 0.824 |
| Pinor | sky130_fd_sc_hd__a21oi_4 | B1->Y | A1&!A2 | fall_transition | 3.3874 | 1.368 | 3.743 | 424.76 | 423.66 | 1.11 | 0.260 |
| Pinor | sky130_fd_sc_hd__a21oi_4 | B1->Y | A1&!A2 | fall_transition | 5.0000 | 0.500 | 1.368 | 613.40 | 607.02 | 6.38 | 1.040 |
| Pinor | sky130_fd_sc_hd__a21oi_4 | B1->Y | A1&!A2 | fall_transition | 5.0000 | 1.368 | 3.743 | 607.02 | 601.88 | 5.14 | 0.846 |

### hd tt

Pinor's tables hold 0 falling entries and the kit's hold 0.

### hdll ff

Pinor's tables hold 0 falling entries and the kit's hold 0.

### hdll ss

Pinor's tables hold 6 falling entries and the kit's hold 1.

| source | cell | arc | state | table | ramp (ns) | load (fF) | next load (fF) | value (ps) | next value (ps) | fall (ps) | fall (%) |
|---|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|
| Pinor | sky130_fd_sc_hdll__a21oi_4 | B1->Y | - | fall_transition | 3.3874 | 0.500 | 1.305 | 432.75 | 430.80 | 1.95 | 0.451 |
| Pinor | sky130_fd_sc_hdll__a21oi_4 | B1->Y | - | fall_transition | 5.0000 | 0.500 | 1.305 | 619.18 | 614.70 | 4.48 | 0.723 |
| Pinor | sky130_fd_sc_hdll__a21oi_4 | B1->Y | - | fall_transition | 5.0000 | 1.305 | 3.405 | 614.70 | 612.73 | 1.97 | 0.321 |
| Pinor | sky130_fd_sc_hdll__a21oi_4 | B1->Y | A1&!A2 | fall_transition | 3.3874 | 0.500 | 1.305 | 432.75 | 430.80 | 1.95 | 0.451 |
| Pinor | sky130_fd_sc_hdll__a21oi_4 | B1->Y | A1&!A2 | fall_transition | 5.0000 | 0.500 | 1.305 | 619.18 | 614.70 | 4.48 | 0.723 |
| Pinor | sky130_fd_sc_hdll__a21oi_4 | B1->Y | A1&!A2 | fall_transition | 5.0000 | 1.305 | 3.405 | 614.70 | 612.73 | 1.97 | 0.321 |
| kit | sky130_fd_sc_hdll__nand3_2 | A->Y | (B&C) | rise_transition | 5.0000 | 0.500 | 1.388 | 633.38 | 630.63 | 2.75 | 0.434 |

At each kit fall, Pinor's table of the same cell, arc, state and kind holds these values.

| cell | arc | state | table | ramp (ns) | load (fF) | next load (fF) | kit fall (ps) | Pinor value (ps) | Pinor next value (ps) | Pinor |
|---|---|---|---|---:|---:|---:|---:|---:|---:|---|
| sky130_fd_sc_hdll__nand3_2 | A->Y | (B&C) | rise_transition | 5.0000 | 0.500 | 1.388 | 2.75 | 524.12 | 558.91 | rises 34.78 ps |

### hdll tt

Pinor's tables hold 0 falling entries and the kit's hold 0.

## Cells left out

- sky130_fd_sc_hdll__a21oi_4: B1->Y: left out: grid reached 15 points an axis without meeting the refinement bound: rise_transition state 2 at ramp 0.142454 ns, load 0.000500 pF: 3.01 % (1.918 ps)

## Retries

- hd_tt_inv_1_r0_0: 3 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_tt_inv_1_r0_0: 3 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ss_buf_1_r0_0: 3 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_ff_nand3_2_r0_0: 8 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ss_buf_1_r0_1: 2 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ff_a21oi_4_r0_0: 1 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_ff_a21oi_4_r0_0: 17 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_tt_buf_1_r0_0: 3 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_tt_buf_1_r0_0: 4 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_tt_mux2i_1_r0_0: 42 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_ff_nand3_2_r0_0: 7 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ff_mux2i_1_r0_0: 42 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_ff_a21oi_4_r0_1: 1 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_tt_nand2_1_r0_0: 4 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_tt_mux2i_1_r0_1: 12 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_tt_nand2_1_r0_0: 4 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ff_mux2i_1_r0_1: 12 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ff_inv_1_r0_0: 3 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ss_nand2_1_r0_0: 1 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_ss_nand2_1_r0_0: 3 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ss_nand2_1_r0_1: 1 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_tt_mux2i_1_r0_0: 42 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_ff_buf_1_r0_0: 4 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_tt_nand3_2_r0_0: 7 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_tt_mux2i_1_r0_1: 12 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_tt_nand3_2_r0_0: 6 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ff_nand2_1_r0_0: 6 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ff_o22ai_1_r0_0: 79 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_ff_o22ai_1_r0_0: 5 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ss_nand3_2_r0_0: 2 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_ss_nand3_2_r0_0: 1 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_tt_o22ai_1_r0_0: 82 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_tt_o22ai_1_r0_0: 2 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_tt_a21oi_4_r0_0: 3 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_tt_a21oi_4_r0_0: 17 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ss_nand3_2_r0_1: 2 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_tt_a21oi_4_r0_1: 3 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ff_o22ai_1_r0_1: 23 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_tt_o22ai_1_r0_1: 26 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ff_a21oi_4_r0_0: 1 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_ff_a21oi_4_r0_0: 17 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ff_a21oi_4_r0_1: 1 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ss_buf_1_r0_0: 7 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_ss_inv_1_r0_0: 3 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ss_a21oi_4_r0_0: 9 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_ss_a21oi_4_r0_0: 9 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_tt_o22ai_1_r0_0: 81 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_tt_o22ai_1_r0_0: 3 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ss_a21oi_4_r0_1: 1 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_ss_a21oi_4_r0_1: 8 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ss_buf_1_r0_1: 2 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ss_a21oi_4_r0_2: 1 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_tt_o22ai_1_r0_1: 27 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_tt_a21oi_4_r0_0: 2 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_tt_a21oi_4_r0_0: 16 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ss_nand2_1_r0_0: 2 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_ss_nand2_1_r0_0: 2 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ff_mux2i_1_r0_0: 42 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_ff_inv_1_r0_0: 3 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_tt_a21oi_4_r0_1: 2 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ss_nand2_1_r0_1: 2 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ss_mux2i_1_r0_0: 47 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_ff_mux2i_1_r0_1: 12 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ff_buf_1_r0_0: 3 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ff_nand2_1_r0_0: 4 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ss_mux2i_1_r0_1: 12 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_ss_inv_1_r0_0: 3 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ss_mux2i_1_r0_2: 6 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ss_o22ai_1_r0_0: 96 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_ff_o22ai_1_r0_0: 77 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_ff_o22ai_1_r0_0: 7 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ss_mux2i_1_r0_0: 52 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_ss_nand3_2_r0_0: 3 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_ss_nand3_2_r0_0: 1 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ff_o22ai_1_r0_1: 23 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ss_nand3_2_r0_1: 2 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ss_o22ai_1_r0_1: 24 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_ss_o22ai_1_r0_1: 5 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ss_mux2i_1_r0_1: 22 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_ss_o22ai_1_r0_2: 1 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_ss_o22ai_1_r0_2: 11 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ss_mux2i_1_r0_2: 6 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ss_o22ai_1_r0_0: 108 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_ss_a21oi_4_r0_0: 11 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_ss_a21oi_4_r0_0: 7 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ss_a21oi_4_r0_1: 2 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_ss_a21oi_4_r0_1: 9 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ss_a21oi_4_r0_2: 2 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ss_o22ai_1_r0_1: 41 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_ss_o22ai_1_r0_2: 18 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
