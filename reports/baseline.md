# Characterisation run baseline

Written by `pinor characterize` for run `baseline` from commit 0424f63bcad6 with 6 workers. Times are ngspice wall seconds on one core, model loads included: a deck holds one cell's points for one round, and a pin pair takes its transients' own seconds and an equal share a point of the rest of each deck.
The worst unseen point of a pin pair is the one whose interpolation error is the largest share of its bound (5 % or 2 ps, whichever is larger), over every side state and the largest-of-states table.
The floor of a pin pair is the ngspice time of its final grid points alone, each replayed once at the settings of its last run in one deck a cell, less that deck's model load (timed by a deck of the cell without points), with one model load a worker shared over all points.

In all, 69798 points took 20003 ngspice seconds (0.287 s a point) and the run took 5006 s of wall time. 513 points ran again for too few maximum steps and 991 for a short window. The largest deck peaked at 114 MB.
The floor of the 126 written tables is 6479 s, so they took 3.09 times their floor.

| library | corner | cell | arc | states | grid | worst unseen share of bound | worst unseen (%) | worst unseen (ps) | points | s per point | ratio to floor | peak MB | re-runs | late retries | outcome |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| hd | ff | sky130_fd_sc_hd__inv_1 | A->Y | 1 | 12x14 | 0.47 | 2.34 | 1.763 | 496 | 0.145 | 10.11 | 79 | 3 | 0 | written |
| hd | ff | sky130_fd_sc_hd__buf_1 | A->X | 1 | 12x8 | 0.39 | 2.85 | 0.788 | 286 | 0.270 | 8.15 | 78 | 3 | 0 | written |
| hd | ff | sky130_fd_sc_hd__nand2_1 | A->Y | 1 | 12x11 | 0.45 | 2.26 | 21.612 | 391 | 0.108 | 6.05 | 80 | 2 | 0 | written |
| hd | ff | sky130_fd_sc_hd__nand2_1 | B->Y | 1 | 12x12 | 0.44 | 2306.38 | 0.880 | 426 | 0.134 | 6.39 | 80 | 2 | 0 | written |
| hd | ff | sky130_fd_sc_hd__nand3_2 | A->Y | 1 | 12x11 | 0.29 | 1.75 | 0.574 | 391 | 0.144 | 2.37 | 81 | 3 | 0 | written |
| hd | ff | sky130_fd_sc_hd__nand3_2 | B->Y | 1 | 12x11 | 0.48 | 2.40 | 21.854 | 391 | 0.162 | 2.50 | 81 | 2 | 0 | written |
| hd | ff | sky130_fd_sc_hd__nand3_2 | C->Y | 1 | 12x11 | 0.46 | 2.32 | 21.162 | 391 | 0.185 | 2.96 | 81 | 2 | 0 | written |
| hd | ff | sky130_fd_sc_hd__a21oi_4 | A1->Y | 1 | 12x11 | 0.34 | 1.70 | 0.686 | 391 | 0.243 | 2.09 | 85 | 3 | 0 | written |
| hd | ff | sky130_fd_sc_hd__a21oi_4 | A2->Y | 1 | 12x11 | 0.41 | 2.04 | 0.995 | 391 | 0.281 | 2.44 | 85 | 3 | 1 | written |
| hd | ff | sky130_fd_sc_hd__a21oi_4 | B1->Y | 3 | 15x14 | 0.43 | 2.14 | 0.983 | 1857 | 0.258 | 2.38 | 85 | 12 | 0 | written |
| hd | ff | sky130_fd_sc_hd__mux2i_1 | A0->Y | 2 | 12x11 | 0.48 | 3.00 | 0.969 | 782 | 0.109 | 2.48 | 84 | 4 | 14 | written |
| hd | ff | sky130_fd_sc_hd__mux2i_1 | A1->Y | 2 | 12x11 | 0.48 | 3.00 | 0.969 | 782 | 0.115 | 3.17 | 84 | 4 | 14 | written |
| hd | ff | sky130_fd_sc_hd__mux2i_1 | S->Y | 2 | 12x10 | 0.47 | 2.34 | 13.068 | 712 | 0.157 | 3.15 | 84 | 4 | 14 | written |
| hd | ff | sky130_fd_sc_hd__o22ai_1 | A1->Y | 3 | 12x11 | 0.38 | 2.76 | 0.766 | 1173 | 0.100 | 3.13 | 114 | 7 | 21 | written |
| hd | ff | sky130_fd_sc_hd__o22ai_1 | A2->Y | 3 | 12x13 | 0.47 | 3.64 | 0.939 | 1383 | 0.096 | 3.28 | 114 | 8 | 21 | written |
| hd | ff | sky130_fd_sc_hd__o22ai_1 | B1->Y | 3 | 12x11 | 0.41 | 2.24 | 0.829 | 1173 | 0.090 | 3.01 | 114 | 7 | 18 | written |
| hd | ff | sky130_fd_sc_hd__o22ai_1 | B2->Y | 3 | 13x13 | 0.38 | 1.89 | 0.918 | 1497 | 0.100 | 2.72 | 114 | 8 | 17 | written |
| hd | ff | sky130_fd_sc_hd__ebufn_2 | A->Z | 1 | 12x7 | 0.21 | 1.04 | 1.077 | 251 | 0.230 | 4.80 | 83 | 2 | 0 | written |
| hd | ff | sky130_fd_sc_hd__ebufn_2 | TE_B->Z enable | 1 | 14x12 | 0.37 | 4.78 | 0.739 | 496 | 0.252 | 5.18 | 83 | 2 | 0 | written |
| hd | ff | sky130_fd_sc_hd__ebufn_2 | TE_B->Z disable | 1 | 12x8 | 0.33 | 1.66 | 1.033 | 286 | 0.273 | 4.76 | 83 | 12 | 0 | written |
| hd | ff | sky130_fd_sc_hd__dfrtp_1 | CLK->Q rising_edge | 1 | 11x7 | 0.42 | 2.11 | 3.641 | 231 | 2.252 | 3.92 | 78 | 4 | 0 | written |
| hd | ff | sky130_fd_sc_hd__dfrtp_1 | RESET_B->Q clear | 4 | 11x8 | 0.60 | 2.98 | 1.970 | 1052 | 1.304 | 3.59 | 78 | 8 | 0 | written |
| hd | ss | sky130_fd_sc_hd__inv_1 | A->Y | 1 | 12x11 | 0.48 | 2.42 | 11.538 | 391 | 0.185 | 5.98 | 78 | 3 | 0 | written |
| hd | ss | sky130_fd_sc_hd__buf_1 | A->X | 1 | 12x7 | 0.24 | 1.20 | 0.889 | 251 | 0.378 | 4.97 | 78 | 2 | 7 | written |
| hd | ss | sky130_fd_sc_hd__nand2_1 | A->Y | 1 | 12x10 | 0.53 | 2.64 | 26.680 | 356 | 0.158 | 4.03 | 79 | 2 | 0 | written |
| hd | ss | sky130_fd_sc_hd__nand2_1 | B->Y | 1 | 13x8 | 0.42 | 2.12 | 23.553 | 309 | 0.195 | 4.52 | 79 | 2 | 2 | written |
| hd | ss | sky130_fd_sc_hd__nand3_2 | A->Y | 1 | 12x10 | 0.51 | 2.53 | 23.916 | 356 | 0.235 | 2.21 | 81 | 1 | 0 | written |
| hd | ss | sky130_fd_sc_hd__nand3_2 | B->Y | 1 | 13x9 | 0.50 | 2.50 | 40.881 | 347 | 0.279 | 2.73 | 81 | 1 | 1 | written |
| hd | ss | sky130_fd_sc_hd__nand3_2 | C->Y | 1 | 13x8 | 0.37 | 1.87 | 8.255 | 309 | 0.317 | 2.88 | 81 | 1 | 2 | written |
| hd | ss | sky130_fd_sc_hd__a21oi_4 | A1->Y | 1 | 12x7 | 0.54 | 2.70 | 48.659 | 251 | 0.590 | 1.41 | 83 | 3 | 2 | written |
| hd | ss | sky130_fd_sc_hd__a21oi_4 | A2->Y | 1 | 12x7 | 0.46 | 2.29 | 41.230 | 251 | 0.680 | 1.60 | 83 | 3 | 4 | written |
| hd | ss | sky130_fd_sc_hd__a21oi_4 | B1->Y | 3 | 13x9 | 0.46 | 2.31 | 13.410 | 1041 | 0.533 | 1.80 | 83 | 12 | 7 | written |
| hd | ss | sky130_fd_sc_hd__mux2i_1 | A0->Y | 2 | 13x7 | 0.41 | 2.03 | 35.414 | 542 | 0.272 | 2.02 | 85 | 2 | 25 | written |
| hd | ss | sky130_fd_sc_hd__mux2i_1 | A1->Y | 2 | 13x7 | 0.41 | 2.03 | 35.403 | 542 | 0.275 | 2.60 | 85 | 2 | 25 | written |
| hd | ss | sky130_fd_sc_hd__mux2i_1 | S->Y | 2 | 13x7 | 0.31 | 1.53 | 29.666 | 542 | 0.359 | 2.69 | 85 | 2 | 24 | written |
| hd | ss | sky130_fd_sc_hd__o22ai_1 | A1->Y | 3 | 12x7 | 0.35 | 1.75 | 30.386 | 753 | 0.288 | 2.58 | 102 | 4 | 40 | written |
| hd | ss | sky130_fd_sc_hd__o22ai_1 | A2->Y | 3 | 13x7 | 0.36 | 1.80 | 31.064 | 813 | 0.264 | 3.42 | 102 | 5 | 39 | written |
| hd | ss | sky130_fd_sc_hd__o22ai_1 | B1->Y | 3 | 13x7 | 0.41 | 2.03 | 34.512 | 813 | 0.248 | 3.03 | 102 | 4 | 36 | written |
| hd | ss | sky130_fd_sc_hd__o22ai_1 | B2->Y | 3 | 13x7 | 0.42 | 2.08 | 35.072 | 813 | 0.234 | 2.92 | 102 | 5 | 34 | written |
| hd | ss | sky130_fd_sc_hd__ebufn_2 | A->Z | 1 | 11x7 | 0.40 | 2.02 | 24.153 | 231 | 0.380 | 2.48 | 83 | 0 | 5 | written |
| hd | ss | sky130_fd_sc_hd__ebufn_2 | TE_B->Z enable | 1 | 12x7 | 0.13 | 0.66 | 17.280 | 251 | 0.423 | 2.29 | 83 | 0 | 4 | written |
| hd | ss | sky130_fd_sc_hd__ebufn_2 | TE_B->Z disable | 1 | 13x7 | 0.30 | 2.41 | 0.599 | 271 | 0.419 | 2.97 | 83 | 3 | 0 | written |
| hd | ss | sky130_fd_sc_hd__dfrtp_1 | CLK->Q rising_edge | 1 | 11x7 | 0.35 | 1.75 | 23.864 | 231 | 3.341 | 3.16 | 82 | 0 | 0 | written |
| hd | ss | sky130_fd_sc_hd__dfrtp_1 | RESET_B->Q clear | 4 | 12x11 | 0.45 | 2.25 | 1.525 | 1564 | 2.141 | 3.32 | 82 | 0 | 40 | written |
| hd | tt | sky130_fd_sc_hd__inv_1 | A->Y | 1 | 13x15 | 0.36 | 2.68 | 0.721 | 575 | 0.150 | 10.18 | 79 | 3 | 0 | written |
| hd | tt | sky130_fd_sc_hd__buf_1 | A->X | 1 | 12x7 | 0.36 | 1.80 | 1.619 | 251 | 0.272 | 6.70 | 78 | 3 | 0 | written |
| hd | tt | sky130_fd_sc_hd__nand2_1 | A->Y | 1 | 12x13 | 0.52 | 3.29 | 1.031 | 461 | 0.110 | 4.33 | 80 | 2 | 0 | written |
| hd | tt | sky130_fd_sc_hd__nand2_1 | B->Y | 1 | 13x12 | 0.44 | 2.19 | 23.214 | 461 | 0.118 | 4.86 | 80 | 2 | 0 | written |
| hd | tt | sky130_fd_sc_hd__nand3_2 | A->Y | 1 | 12x12 | 0.58 | 2.96 | 1.152 | 426 | 0.149 | 1.92 | 81 | 2 | 0 | written |
| hd | tt | sky130_fd_sc_hd__nand3_2 | B->Y | 1 | 12x12 | 0.45 | 2.23 | 1.249 | 426 | 0.141 | 2.14 | 81 | 2 | 0 | written |
| hd | tt | sky130_fd_sc_hd__nand3_2 | C->Y | 1 | 13x11 | 0.56 | 2.82 | 23.801 | 423 | 0.175 | 2.84 | 81 | 2 | 0 | written |
| hd | tt | sky130_fd_sc_hd__a21oi_4 | A1->Y | 1 | 12x10 | 0.46 | 2.30 | 2.043 | 356 | 0.296 | 2.33 | 84 | 3 | 0 | written |
| hd | tt | sky130_fd_sc_hd__a21oi_4 | A2->Y | 1 | 12x10 | 0.43 | 2.15 | 2.472 | 356 | 0.339 | 2.52 | 84 | 3 | 2 | written |
| hd | tt | sky130_fd_sc_hd__a21oi_4 | B1->Y | 3 | 14x12 | 0.61 | 16.24 | 1.228 | 1488 | 0.326 | 2.55 | 84 | 12 | 0 | written |
| hd | tt | sky130_fd_sc_hd__mux2i_1 | A0->Y | 2 | 12x11 | 0.69 | 3.59 | 1.370 | 782 | 0.124 | 2.88 | 84 | 4 | 14 | written |
| hd | tt | sky130_fd_sc_hd__mux2i_1 | A1->Y | 2 | 12x11 | 0.68 | 3.59 | 1.369 | 782 | 0.123 | 3.30 | 84 | 4 | 14 | written |
| hd | tt | sky130_fd_sc_hd__mux2i_1 | S->Y | 2 | 12x7 | 0.42 | 2.08 | 3.469 | 502 | 0.191 | 3.49 | 84 | 4 | 14 | written |
| hd | tt | sky130_fd_sc_hd__o22ai_1 | A1->Y | 3 | 12x7 | 0.50 | 2.50 | 14.405 | 753 | 0.126 | 3.23 | 102 | 7 | 21 | written |
| hd | tt | sky130_fd_sc_hd__o22ai_1 | A2->Y | 3 | 13x11 | 0.56 | 3.18 | 1.125 | 1269 | 0.113 | 2.97 | 102 | 8 | 21 | written |
| hd | tt | sky130_fd_sc_hd__o22ai_1 | B1->Y | 3 | 12x7 | 0.55 | 2.73 | 15.743 | 753 | 0.116 | 2.37 | 102 | 7 | 21 | written |
| hd | tt | sky130_fd_sc_hd__o22ai_1 | B2->Y | 3 | 13x12 | 0.54 | 10.68 | 1.076 | 1383 | 0.107 | 3.31 | 102 | 8 | 18 | written |
| hd | tt | sky130_fd_sc_hd__ebufn_2 | A->Z | 1 | 12x7 | 0.16 | 0.82 | 1.704 | 251 | 0.236 | 4.47 | 83 | 2 | 0 | written |
| hd | tt | sky130_fd_sc_hd__ebufn_2 | TE_B->Z enable | 1 | 12x7 | 0.27 | 1.36 | 12.098 | 251 | 0.246 | 4.45 | 83 | 2 | 0 | written |
| hd | tt | sky130_fd_sc_hd__ebufn_2 | TE_B->Z disable | 1 | 12x8 | 0.54 | 2.70 | 11.360 | 286 | 0.266 | 5.39 | 83 | 12 | 0 | written |
| hd | tt | sky130_fd_sc_hd__dfrtp_1 | CLK->Q rising_edge | 1 | 11x7 | 0.39 | 1.93 | 5.363 | 231 | 2.298 | 3.27 | 78 | 4 | 0 | written |
| hd | tt | sky130_fd_sc_hd__dfrtp_1 | RESET_B->Q clear | 4 | 11x9 | 0.53 | 2.67 | 1.088 | 1180 | 1.355 | 2.85 | 78 | 8 | 0 | written |
| hdll | ff | sky130_fd_sc_hdll__inv_1 | A->Y | 1 | 12x13 | 0.41 | 17.49 | 0.818 | 461 | 0.152 | 9.18 | 79 | 3 | 0 | written |
| hdll | ff | sky130_fd_sc_hdll__buf_1 | A->X | 1 | 12x7 | 0.38 | 1.91 | 0.958 | 251 | 0.267 | 9.81 | 78 | 4 | 0 | written |
| hdll | ff | sky130_fd_sc_hdll__nand2_1 | A->Y | 1 | 12x11 | 0.44 | 2.22 | 22.494 | 391 | 0.110 | 6.12 | 80 | 3 | 0 | written |
| hdll | ff | sky130_fd_sc_hdll__nand2_1 | B->Y | 1 | 12x11 | 0.43 | 2.17 | 22.155 | 391 | 0.116 | 5.82 | 80 | 3 | 0 | written |
| hdll | ff | sky130_fd_sc_hdll__nand3_2 | A->Y | 1 | 12x9 | 0.56 | 2.82 | 2.985 | 321 | 0.114 | 4.15 | 81 | 3 | 0 | written |
| hdll | ff | sky130_fd_sc_hdll__nand3_2 | B->Y | 1 | 12x9 | 0.56 | 2.80 | 2.852 | 321 | 0.113 | 4.13 | 81 | 3 | 0 | written |
| hdll | ff | sky130_fd_sc_hdll__nand3_2 | C->Y | 1 | 12x9 | 0.46 | 2.28 | 18.716 | 321 | 0.112 | 3.47 | 81 | 2 | 0 | written |
| hdll | ff | sky130_fd_sc_hdll__a21oi_4 | A1->Y | 1 | 12x9 | 0.32 | 1.61 | 1.291 | 321 | 0.087 | 3.20 | 86 | 3 | 0 | written |
| hdll | ff | sky130_fd_sc_hdll__a21oi_4 | A2->Y | 1 | 12x9 | 0.35 | 1.74 | 1.255 | 321 | 0.134 | 4.60 | 86 | 3 | 1 | written |
| hdll | ff | sky130_fd_sc_hdll__a21oi_4 | B1->Y | 3 | 17x13 | 0.47 | 2.72 | 0.948 | 1953 | 0.093 | 3.33 | 86 | 12 | 0 | written |
| hdll | ff | sky130_fd_sc_hdll__mux2i_1 | A0->Y | 2 | 12x7 | 0.56 | 2.82 | 2.169 | 502 | 0.134 | 3.30 | 84 | 4 | 14 | written |
| hdll | ff | sky130_fd_sc_hdll__mux2i_1 | A1->Y | 2 | 12x7 | 0.56 | 2.82 | 2.171 | 502 | 0.137 | 3.11 | 84 | 4 | 14 | written |
| hdll | ff | sky130_fd_sc_hdll__mux2i_1 | S->Y | 2 | 12x7 | 0.39 | 1.93 | 8.083 | 502 | 0.164 | 2.82 | 84 | 4 | 14 | written |
| hdll | ff | sky130_fd_sc_hdll__o22ai_1 | A1->Y | 3 | 12x7 | 0.49 | 2.46 | 10.019 | 753 | 0.109 | 3.36 | 102 | 6 | 21 | written |
| hdll | ff | sky130_fd_sc_hdll__o22ai_1 | A2->Y | 3 | 12x10 | 0.54 | 2.70 | 10.731 | 1068 | 0.092 | 2.91 | 102 | 8 | 21 | written |
| hdll | ff | sky130_fd_sc_hdll__o22ai_1 | B1->Y | 3 | 12x7 | 0.52 | 2.58 | 10.588 | 753 | 0.098 | 2.72 | 102 | 6 | 20 | written |
| hdll | ff | sky130_fd_sc_hdll__o22ai_1 | B2->Y | 3 | 13x11 | 0.57 | 2.84 | 11.347 | 1269 | 0.086 | 2.97 | 102 | 8 | 17 | written |
| hdll | ff | sky130_fd_sc_hdll__ebufn_2 | A->Z | 1 | 12x7 | 0.16 | 0.82 | 1.063 | 251 | 0.172 | 3.92 | 83 | 2 | 0 | written |
| hdll | ff | sky130_fd_sc_hdll__ebufn_2 | TE_B->Z enable | 1 | 12x7 | 0.49 | 2.47 | 3.875 | 251 | 0.176 | 3.66 | 83 | 2 | 0 | written |
| hdll | ff | sky130_fd_sc_hdll__ebufn_2 | TE_B->Z disable | 1 | 12x7 | 0.51 | 2.53 | 13.461 | 251 | 0.231 | 5.19 | 83 | 15 | 0 | written |
| hdll | ff | sky130_fd_sc_hdll__dfrtp_1 | CLK->Q rising_edge | 1 | 11x7 | - | - | - | 0 | NaN | - | 0 | 0 | 0 | left out: the kit's netlist does not simulate with this run's models: hdll_ff_dfrtp_1_r0_d0_0: ngspice exited with exit status: 1 (); its log says: Error on line 12336 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=   -7.129676858600824e-02     m=    1.000000000000000e+00 could not find a valid modelname |
| hdll | ff | sky130_fd_sc_hdll__dfrtp_1 | RESET_B->Q clear | 4 | 11x7 | - | - | - | 0 | NaN | - | 0 | 0 | 0 | left out: the kit's netlist does not simulate with this run's models: hdll_ff_dfrtp_1_r0_d0_0: ngspice exited with exit status: 1 (); its log says: Error on line 12336 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=   -7.129676858600824e-02     m=    1.000000000000000e+00 could not find a valid modelname |
| hdll | ss | sky130_fd_sc_hdll__inv_1 | A->Y | 1 | 12x9 | 0.58 | 2.92 | 38.302 | 321 | 0.202 | 5.70 | 78 | 3 | 0 | written |
| hdll | ss | sky130_fd_sc_hdll__buf_1 | A->X | 1 | 11x7 | 0.54 | 2.68 | 2.203 | 231 | 0.340 | 4.43 | 78 | 2 | 3 | written |
| hdll | ss | sky130_fd_sc_hdll__nand2_1 | A->Y | 1 | 12x9 | 0.56 | 2.79 | 45.636 | 321 | 0.158 | 3.94 | 79 | 2 | 0 | written |
| hdll | ss | sky130_fd_sc_hdll__nand2_1 | B->Y | 1 | 13x8 | 0.40 | 2.00 | 30.848 | 309 | 0.193 | 4.46 | 79 | 2 | 1 | written |
| hdll | ss | sky130_fd_sc_hdll__nand3_2 | A->Y | 1 | 13x10 | 0.41 | 2.04 | 0.947 | 385 | 0.148 | 2.70 | 81 | 1 | 0 | written |
| hdll | ss | sky130_fd_sc_hdll__nand3_2 | B->Y | 1 | 13x9 | 0.36 | 1.81 | 8.614 | 347 | 0.182 | 3.36 | 81 | 1 | 1 | written |
| hdll | ss | sky130_fd_sc_hdll__nand3_2 | C->Y | 1 | 13x8 | 0.43 | 2.13 | 47.520 | 309 | 0.200 | 2.76 | 81 | 1 | 1 | written |
| hdll | ss | sky130_fd_sc_hdll__a21oi_4 | A1->Y | 1 | 13x7 | 0.44 | 2.20 | 20.416 | 271 | 0.188 | 2.16 | 83 | 3 | 2 | written |
| hdll | ss | sky130_fd_sc_hdll__a21oi_4 | A2->Y | 1 | 12x7 | 0.35 | 1.75 | 26.618 | 251 | 0.247 | 2.66 | 83 | 3 | 4 | written |
| hdll | ss | sky130_fd_sc_hdll__a21oi_4 | B1->Y | 3 | 13x8 | 0.34 | 1.69 | 9.470 | 927 | 0.172 | 2.65 | 83 | 12 | 4 | written |
| hdll | ss | sky130_fd_sc_hdll__mux2i_1 | A0->Y | 2 | 14x7 | 0.35 | 1.75 | 25.084 | 582 | 0.229 | 2.47 | 85 | 2 | 19 | written |
| hdll | ss | sky130_fd_sc_hdll__mux2i_1 | A1->Y | 2 | 14x7 | 0.35 | 1.75 | 25.080 | 582 | 0.231 | 3.14 | 85 | 2 | 19 | written |
| hdll | ss | sky130_fd_sc_hdll__mux2i_1 | S->Y | 2 | 12x7 | 0.46 | 2.30 | 0.970 | 502 | 0.320 | 3.87 | 85 | 2 | 21 | written |
| hdll | ss | sky130_fd_sc_hdll__o22ai_1 | A1->Y | 3 | 12x7 | 0.29 | 1.62 | 0.577 | 753 | 0.212 | 3.19 | 102 | 3 | 33 | written |
| hdll | ss | sky130_fd_sc_hdll__o22ai_1 | A2->Y | 3 | 13x7 | 0.33 | 2.18 | 0.666 | 813 | 0.202 | 3.12 | 102 | 5 | 33 | written |
| hdll | ss | sky130_fd_sc_hdll__o22ai_1 | B1->Y | 3 | 12x7 | 0.40 | 2.27 | 0.801 | 753 | 0.202 | 3.32 | 102 | 3 | 30 | written |
| hdll | ss | sky130_fd_sc_hdll__o22ai_1 | B2->Y | 3 | 14x7 | 0.36 | 1.78 | 24.200 | 873 | 0.175 | 3.14 | 102 | 5 | 25 | written |
| hdll | ss | sky130_fd_sc_hdll__ebufn_2 | A->Z | 1 | 11x7 | 0.37 | 1.85 | 19.575 | 231 | 0.238 | 3.69 | 83 | 0 | 3 | written |
| hdll | ss | sky130_fd_sc_hdll__ebufn_2 | TE_B->Z enable | 1 | 11x7 | 0.36 | 1.78 | 24.582 | 231 | 0.244 | 3.66 | 83 | 0 | 1 | written |
| hdll | ss | sky130_fd_sc_hdll__ebufn_2 | TE_B->Z disable | 1 | 13x7 | 0.23 | 1.17 | 0.553 | 271 | 0.314 | 4.89 | 83 | 2 | 0 | written |
| hdll | ss | sky130_fd_sc_hdll__dfrtp_1 | CLK->Q rising_edge | 1 | 11x7 | - | - | - | 0 | NaN | - | 0 | 0 | 0 | left out: the kit's netlist does not simulate with this run's models: hdll_ss_dfrtp_1_r0_d0_0: ngspice exited with exit status: 1 (); its log says: Error on line 18119 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=    7.129676858600824e-02     m=    1.000000000000000e+00 could not find a valid modelname |
| hdll | ss | sky130_fd_sc_hdll__dfrtp_1 | RESET_B->Q clear | 4 | 11x7 | - | - | - | 0 | NaN | - | 0 | 0 | 0 | left out: the kit's netlist does not simulate with this run's models: hdll_ss_dfrtp_1_r0_d0_0: ngspice exited with exit status: 1 (); its log says: Error on line 18119 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=    7.129676858600824e-02     m=    1.000000000000000e+00 could not find a valid modelname |
| hdll | tt | sky130_fd_sc_hdll__inv_1 | A->Y | 1 | 12x13 | 0.40 | 2.00 | 0.808 | 461 | 0.136 | 23.67 | 79 | 3 | 0 | written |
| hdll | tt | sky130_fd_sc_hdll__buf_1 | A->X | 1 | 12x7 | 0.28 | 1.38 | 1.186 | 251 | 0.286 | 9.11 | 78 | 4 | 0 | written |
| hdll | tt | sky130_fd_sc_hdll__nand2_1 | A->Y | 1 | 12x10 | 0.47 | 2.33 | 21.845 | 356 | 0.119 | 5.59 | 79 | 2 | 0 | written |
| hdll | tt | sky130_fd_sc_hdll__nand2_1 | B->Y | 1 | 12x8 | 0.57 | 2.85 | 4.732 | 286 | 0.129 | 6.57 | 79 | 2 | 0 | written |
| hdll | tt | sky130_fd_sc_hdll__nand3_2 | A->Y | 1 | 12x10 | 0.54 | 2.69 | 4.143 | 356 | 0.113 | 4.23 | 81 | 3 | 0 | written |
| hdll | tt | sky130_fd_sc_hdll__nand3_2 | B->Y | 1 | 12x9 | 0.57 | 2.85 | 22.767 | 321 | 0.114 | 3.57 | 81 | 2 | 0 | written |
| hdll | tt | sky130_fd_sc_hdll__nand3_2 | C->Y | 1 | 12x8 | 0.55 | 2.75 | 22.148 | 286 | 0.120 | 3.38 | 81 | 2 | 0 | written |
| hdll | tt | sky130_fd_sc_hdll__a21oi_4 | A1->Y | 1 | 12x7 | 0.58 | 2.90 | 12.248 | 251 | 0.111 | 3.19 | 83 | 3 | 0 | written |
| hdll | tt | sky130_fd_sc_hdll__a21oi_4 | A2->Y | 1 | 12x7 | 0.49 | 2.46 | 9.734 | 251 | 0.143 | 3.81 | 83 | 3 | 2 | written |
| hdll | tt | sky130_fd_sc_hdll__a21oi_4 | B1->Y | 3 | 12x11 | 0.53 | 2.93 | 1.063 | 1173 | 0.111 | 4.10 | 83 | 14 | 1 | written |
| hdll | tt | sky130_fd_sc_hdll__mux2i_1 | A0->Y | 2 | 12x7 | 0.44 | 2.18 | 10.368 | 502 | 0.138 | 3.58 | 84 | 4 | 14 | written |
| hdll | tt | sky130_fd_sc_hdll__mux2i_1 | A1->Y | 2 | 12x7 | 0.44 | 2.18 | 10.367 | 502 | 0.144 | 3.99 | 84 | 4 | 14 | written |
| hdll | tt | sky130_fd_sc_hdll__mux2i_1 | S->Y | 2 | 12x7 | 0.31 | 1.95 | 0.630 | 502 | 0.171 | 4.38 | 84 | 4 | 14 | written |
| hdll | tt | sky130_fd_sc_hdll__o22ai_1 | A1->Y | 3 | 12x7 | 0.37 | 1.86 | 8.381 | 753 | 0.114 | 2.56 | 102 | 6 | 21 | written |
| hdll | tt | sky130_fd_sc_hdll__o22ai_1 | A2->Y | 3 | 12x7 | 0.41 | 2.06 | 9.037 | 753 | 0.114 | 2.88 | 102 | 8 | 21 | written |
| hdll | tt | sky130_fd_sc_hdll__o22ai_1 | B1->Y | 3 | 12x7 | 0.41 | 2.05 | 9.196 | 753 | 0.108 | 2.67 | 102 | 6 | 21 | written |
| hdll | tt | sky130_fd_sc_hdll__o22ai_1 | B2->Y | 3 | 12x7 | 0.45 | 2.27 | 9.871 | 753 | 0.106 | 2.67 | 102 | 8 | 19 | written |
| hdll | tt | sky130_fd_sc_hdll__ebufn_2 | A->Z | 1 | 11x7 | 0.45 | 2.24 | 5.017 | 231 | 0.156 | 3.72 | 83 | 1 | 0 | written |
| hdll | tt | sky130_fd_sc_hdll__ebufn_2 | TE_B->Z enable | 1 | 12x7 | 0.22 | 1.12 | 9.380 | 251 | 0.175 | 4.23 | 83 | 2 | 0 | written |
| hdll | tt | sky130_fd_sc_hdll__ebufn_2 | TE_B->Z disable | 1 | 12x8 | 0.48 | 2.42 | 10.077 | 286 | 0.213 | 5.59 | 83 | 14 | 0 | written |
| hdll | tt | sky130_fd_sc_hdll__dfrtp_1 | CLK->Q rising_edge | 1 | 11x7 | - | - | - | 0 | NaN | - | 0 | 0 | 0 | left out: the kit's netlist does not simulate with this run's models: hdll_tt_dfrtp_1_r0_d0_0: ngspice exited with exit status: 1 (); its log says: Error on line 770 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=    0.000000000000000e+00     m=    1.000000000000000e+00 could not find a valid modelname |
| hdll | tt | sky130_fd_sc_hdll__dfrtp_1 | RESET_B->Q clear | 4 | 11x7 | - | - | - | 0 | NaN | - | 0 | 0 | 0 | left out: the kit's netlist does not simulate with this run's models: hdll_tt_dfrtp_1_r0_d0_0: ngspice exited with exit status: 1 (); its log says: Error on line 770 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=    0.000000000000000e+00     m=    1.000000000000000e+00 could not find a valid modelname |

## By library and corner

The ratio to the floor of a library and corner takes the tables whose floor was timed.

| library | corner | tables | points | ngspice s | s per point | ratio to floor | re-runs | late retries | largest deck peak MB |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| hd | ff | 22 | 15229 | 4071 | 0.267 | 3.30 | 105 | 120 | 114 |
| hd | ss | 22 | 11228 | 7178 | 0.639 | 2.83 | 57 | 297 | 102 |
| hd | tt | 22 | 13646 | 4257 | 0.312 | 2.99 | 104 | 125 | 102 |
| hdll | ff | 22 | 11154 | 1314 | 0.118 | 3.67 | 98 | 122 | 102 |
| hdll | ss | 22 | 9263 | 1963 | 0.212 | 3.23 | 54 | 200 | 102 |
| hdll | tt | 22 | 9278 | 1220 | 0.132 | 3.87 | 95 | 127 | 102 |

## Falling entries

An entry falls when it is smaller than the entry at the next smaller load in its ramp row, and equal neighbours do not fall. The lists cover the cell_rise, cell_fall, rise_transition and fall_transition tables of every timing group of the written cells, Pinor's from this run and the kit's from its Liberty of the same corner for the same pin pairs.
Values and falls are in ps and loads in fF, and a fall in per cent is of the lower-load value. At each kit fall, Pinor's values are read at the same ramp and loads without interpolation, from the group that stands for the same side states as the kit's, judged by the meaning of its `when` and, for a unate group, its sense.
A group of a three-state output is matched by its `timing_type` as well, and a kit group without one is combinational. A kit type that ends in _rise or _fall holds the tables of that output edge alone, and its `when` may name the inputs that Pinor's transients of that edge hold at a level.

### hd ff

Pinor's tables hold 0 falling entries and the kit's hold 0.
2 kit tables are scalars without a load axis, so they hold no fall and are not listed: sky130_fd_sc_hd__ebufn_2 TE_B->Z - (three_state_disable) rise_transition, sky130_fd_sc_hd__ebufn_2 TE_B->Z - (three_state_disable) fall_transition.

### hd ss

Pinor's tables hold 10 falling entries and the kit's hold 0.
2 kit tables are scalars without a load axis, so they hold no fall and are not listed: sky130_fd_sc_hd__ebufn_2 TE_B->Z - (three_state_disable) rise_transition, sky130_fd_sc_hd__ebufn_2 TE_B->Z - (three_state_disable) fall_transition.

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
2 kit tables are scalars without a load axis, so they hold no fall and are not listed: sky130_fd_sc_hd__ebufn_2 TE_B->Z - (three_state_disable) rise_transition, sky130_fd_sc_hd__ebufn_2 TE_B->Z - (three_state_disable) fall_transition.

### hdll ff

Pinor's tables hold 0 falling entries and the kit's hold 0.
2 kit tables are scalars without a load axis, so they hold no fall and are not listed: sky130_fd_sc_hdll__ebufn_2 TE_B->Z (!A) (three_state_disable_rise) rise_transition, sky130_fd_sc_hdll__ebufn_2 TE_B->Z (A) (three_state_disable_fall) fall_transition.

### hdll ss

Pinor's tables hold 6 falling entries and the kit's hold 1.
2 kit tables are scalars without a load axis, so they hold no fall and are not listed: sky130_fd_sc_hdll__ebufn_2 TE_B->Z (!A) (three_state_disable_rise) rise_transition, sky130_fd_sc_hdll__ebufn_2 TE_B->Z (A) (three_state_disable_fall) fall_transition.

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
2 kit tables are scalars without a load axis, so they hold no fall and are not listed: sky130_fd_sc_hdll__ebufn_2 TE_B->Z (!A) (three_state_disable_rise) rise_transition, sky130_fd_sc_hdll__ebufn_2 TE_B->Z (A) (three_state_disable_fall) fall_transition.

## Three-state disable arcs

Following the timing_type table of the Liberty Reference Manual, the cell_rise of a three_state_disable group holds the 0->Z delay and its cell_fall the 1->Z delay. Pinor measures both against a 50 kOhm pull resistor to the opposite rail, to where the output has moved 10 % of VDD, so its values include the pull's RC time and differ from the kit's, which are measured otherwise. Only the order of the pair is compared here, to catch a cell_rise and cell_fall written the wrong way round.
At the longest ramp and the smallest load of the kit's disable cell_rise of the same pin pair, Pinor's cell_rise and cell_fall are interpolated inside Pinor's grid. The straight sum is the distance of Pinor's rise from the kit's rise plus that of the falls, the crossed sum the distance of Pinor's rise from the kit's fall plus that of Pinor's fall from the kit's rise, and the pair is the right way round when the straight sum is strictly smaller. Values and sums are in ps, ramps in ns and loads in fF.

hd ff is compared with `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib`, the kit's ff_100C_1v95 corner.
hd ss is compared with `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v44.lib`, the kit's ss_n40C_1v44 corner.
hd tt is compared with `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib`, the kit's tt_025C_1v80 corner.
hdll ff is compared with `$PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ff_100C_1v95.lib.gz`, the kit's ff_100C_1v95 corner.
hdll ss is compared with `$PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz`, the kit's ss_n40C_1v44 corner.
hdll tt is compared with `$PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz`, the kit's tt_025C_1v80 corner.

| library | corner | cell | arc | ramp (ns) | load (fF) | Pinor rise (ps) | Pinor fall (ps) | kit rise (ps) | kit fall (ps) | straight (ps) | crossed (ps) | verdict |
|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---|
| hd | ff | sky130_fd_sc_hd__ebufn_2 | TE_B->Z | 1.5000 | 3.307 | 12.60 | 8.46 | 60.60 | 266.92 | 306.46 | 306.46 | undecided, equal sums |
| hd | ss | sky130_fd_sc_hd__ebufn_2 | TE_B->Z | 5.0000 | 3.049 | 1060.32 | -3420.00 | 1534.71 | -1915.72 | 1978.67 | 7930.76 | right way round |
| hd | tt | sky130_fd_sc_hd__ebufn_2 | TE_B->Z | 1.5000 | 3.254 | 87.06 | -318.58 | 157.11 | -103.74 | 284.89 | 666.49 | right way round |
| hdll | ff | sky130_fd_sc_hdll__ebufn_2 | TE_B->Z | 1.5000 | 3.510 | 46.34 | 15.63 | 52.89 | 157.92 | 148.84 | 148.84 | undecided, equal sums |
| hdll | ss | sky130_fd_sc_hdll__ebufn_2 | TE_B->Z | 5.0000 | 3.253 | 984.90 | -2271.03 | 1240.68 | -1445.57 | 1081.24 | 5942.18 | right way round |
| hdll | tt | sky130_fd_sc_hdll__ebufn_2 | TE_B->Z | 1.5000 | 3.463 | 127.18 | -176.47 | 148.67 | -62.82 | 135.14 | 515.15 | right way round |

Right way round: 4 of 6 pairs. Swapped: 0. An undecided pair is no pass: its two sums are equal, which happens where both of Pinor's values lie on one side of both of the kit's.

## Cells left out

- sky130_fd_sc_hdll__dfrtp_1: CLK->Q rising_edge: left out: the kit's netlist does not simulate with this run's models: hdll_ff_dfrtp_1_r0_d0_0: ngspice exited with exit status: 1 (); its log says: Error on line 12336 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=   -7.129676858600824e-02     m=    1.000000000000000e+00 could not find a valid modelname; RESET_B->Q clear: left out: the kit's netlist does not simulate with this run's models: hdll_ff_dfrtp_1_r0_d0_0: ngspice exited with exit status: 1 (); its log says: Error on line 12336 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=   -7.129676858600824e-02     m=    1.000000000000000e+00 could not find a valid modelname
- sky130_fd_sc_hdll__dfrtp_1: CLK->Q rising_edge: left out: the kit's netlist does not simulate with this run's models: hdll_ss_dfrtp_1_r0_d0_0: ngspice exited with exit status: 1 (); its log says: Error on line 18119 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=    7.129676858600824e-02     m=    1.000000000000000e+00 could not find a valid modelname; RESET_B->Q clear: left out: the kit's netlist does not simulate with this run's models: hdll_ss_dfrtp_1_r0_d0_0: ngspice exited with exit status: 1 (); its log says: Error on line 18119 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=    7.129676858600824e-02     m=    1.000000000000000e+00 could not find a valid modelname
- sky130_fd_sc_hdll__dfrtp_1: CLK->Q rising_edge: left out: the kit's netlist does not simulate with this run's models: hdll_tt_dfrtp_1_r0_d0_0: ngspice exited with exit status: 1 (); its log says: Error on line 770 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=    0.000000000000000e+00     m=    1.000000000000000e+00 could not find a valid modelname; RESET_B->Q clear: left out: the kit's netlist does not simulate with this run's models: hdll_tt_dfrtp_1_r0_d0_0: ngspice exited with exit status: 1 (); its log says: Error on line 770 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=    0.000000000000000e+00     m=    1.000000000000000e+00 could not find a valid modelname

## Retries

- hdll_ff_dfrtp_1_r0_d0_0: crash retry 1: ngspice exited with exit status: 1 (); its log says: Error on line 12336 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=   -7.129676858600824e-02     m=    1.000000000000000e+00 could not find a valid modelname
- hdll_tt_inv_1_r0_0: 3 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_tt_inv_1_r0_0: 3 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ff_dfrtp_1_r0_d1_0: crash retry 1: ngspice exited with exit status: 1 (); its log says: Error on line 12336 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=   -7.129676858600824e-02     m=    1.000000000000000e+00 could not find a valid modelname
- hd_ff_dfrtp_1_r0_d0_0: 1 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_tt_buf_1_r0_0: 4 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_tt_buf_1_r0_0: 3 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ff_dfrtp_1_r0_d2_0: crash retry 1: ngspice exited with exit status: 1 (); its log says: Error on line 12336 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=   -7.129676858600824e-02     m=    1.000000000000000e+00 could not find a valid modelname
- hdll_tt_nand2_1_r0_0: 4 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_tt_nand2_1_r0_0: 4 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ff_dfrtp_1_r0_d3_0: crash retry 1: ngspice exited with exit status: 1 (); its log says: Error on line 12336 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=   -7.129676858600824e-02     m=    1.000000000000000e+00 could not find a valid modelname
- hd_ff_dfrtp_1_r0_d1_0: 5 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ff_dfrtp_1_r0_d4_0: crash retry 1: ngspice exited with exit status: 1 (); its log says: Error on line 12336 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=   -7.129676858600824e-02     m=    1.000000000000000e+00 could not find a valid modelname
- hdll_tt_nand3_2_r0_0: 7 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ff_dfrtp_1_r0_d5_0: crash retry 1: ngspice exited with exit status: 1 (); its log says: Error on line 12336 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=   -7.129676858600824e-02     m=    1.000000000000000e+00 could not find a valid modelname
- hd_tt_nand3_2_r0_0: 6 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ff_dfrtp_1_r0_d6_0: crash retry 1: ngspice exited with exit status: 1 (); its log says: Error on line 12336 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=   -7.129676858600824e-02     m=    1.000000000000000e+00 could not find a valid modelname
- hdll_tt_a21oi_4_r0_0: 3 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_tt_a21oi_4_r0_0: 17 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ff_dfrtp_1_r0_d2_0: 1 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_tt_a21oi_4_r0_1: 3 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ff_dfrtp_1_r0_d7_0: crash retry 1: ngspice exited with exit status: 1 (); its log says: Error on line 12336 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=   -7.129676858600824e-02     m=    1.000000000000000e+00 could not find a valid modelname
- hd_tt_dfrtp_1_r0_d7_0: 4 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ss_inv_1_r0_0: 3 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ff_inv_1_r0_0: 3 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_tt_mux2i_1_r0_0: 42 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_ff_dfrtp_1_r0_d3_0: 1 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ss_buf_1_r0_0: 3 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_ss_buf_1_r0_1: 2 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_tt_mux2i_1_r0_1: 12 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ff_buf_1_r0_0: 3 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_tt_a21oi_4_r0_0: 2 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_tt_a21oi_4_r0_0: 16 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ff_nand2_1_r0_0: 4 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ss_nand2_1_r0_0: 1 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_ss_nand2_1_r0_0: 3 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_tt_a21oi_4_r0_1: 2 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ss_a21oi_4_r0_0: 11 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_ss_a21oi_4_r0_0: 7 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ss_nand2_1_r0_1: 1 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ss_a21oi_4_r0_1: 2 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_ss_a21oi_4_r0_1: 9 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_tt_o22ai_1_r0_0: 82 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_tt_o22ai_1_r0_0: 2 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ss_a21oi_4_r0_2: 2 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ff_nand3_2_r0_0: 7 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_tt_o22ai_1_r0_1: 26 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_tt_mux2i_1_r0_0: 42 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_ss_nand3_2_r0_0: 2 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_ss_nand3_2_r0_0: 1 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_tt_mux2i_1_r0_1: 12 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ss_nand3_2_r0_1: 2 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_tt_ebufn_2_r0_0: 6 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_tt_dfrtp_1_r0_d0_0: crash retry 1: ngspice exited with exit status: 1 (); its log says: Error on line 770 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=    0.000000000000000e+00     m=    1.000000000000000e+00 could not find a valid modelname
- hd_ff_dfrtp_1_r0_d7_0: 4 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_tt_dfrtp_1_r0_d1_0: crash retry 1: ngspice exited with exit status: 1 (); its log says: Error on line 770 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=    0.000000000000000e+00     m=    1.000000000000000e+00 could not find a valid modelname
- hdll_ss_a21oi_4_r0_0: 9 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_ss_a21oi_4_r0_0: 9 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ss_inv_1_r0_0: 3 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_tt_dfrtp_1_r0_d2_0: crash retry 1: ngspice exited with exit status: 1 (); its log says: Error on line 770 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=    0.000000000000000e+00     m=    1.000000000000000e+00 could not find a valid modelname
- hd_tt_o22ai_1_r0_0: 81 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_tt_o22ai_1_r0_0: 3 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ff_a21oi_4_r0_0: 1 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_ff_a21oi_4_r0_0: 17 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ss_a21oi_4_r0_1: 1 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_ss_a21oi_4_r0_1: 8 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ss_mux2i_1_r0_0: 52 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_ss_a21oi_4_r0_2: 1 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ff_a21oi_4_r0_1: 1 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_tt_dfrtp_1_r0_d3_0: crash retry 1: ngspice exited with exit status: 1 (); its log says: Error on line 770 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=    0.000000000000000e+00     m=    1.000000000000000e+00 could not find a valid modelname
- hd_ss_buf_1_r0_0: 7 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_tt_o22ai_1_r0_1: 27 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_tt_dfrtp_1_r0_d4_0: crash retry 1: ngspice exited with exit status: 1 (); its log says: Error on line 770 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=    0.000000000000000e+00     m=    1.000000000000000e+00 could not find a valid modelname
- hd_ss_buf_1_r0_1: 2 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_tt_dfrtp_1_r0_d5_0: crash retry 1: ngspice exited with exit status: 1 (); its log says: Error on line 770 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=    0.000000000000000e+00     m=    1.000000000000000e+00 could not find a valid modelname
- hd_tt_ebufn_2_r0_0: 6 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ss_nand2_1_r0_0: 2 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_ss_nand2_1_r0_0: 2 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_tt_dfrtp_1_r0_d6_0: crash retry 1: ngspice exited with exit status: 1 (); its log says: Error on line 770 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=    0.000000000000000e+00     m=    1.000000000000000e+00 could not find a valid modelname
- hd_ff_mux2i_1_r0_0: 42 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_ss_mux2i_1_r0_1: 22 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_ss_nand2_1_r0_1: 2 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ff_mux2i_1_r0_1: 12 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_tt_dfrtp_1_r0_d7_0: crash retry 1: ngspice exited with exit status: 1 (); its log says: Error on line 770 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=    0.000000000000000e+00     m=    1.000000000000000e+00 could not find a valid modelname
- hd_ss_mux2i_1_r0_2: 6 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_tt_dfrtp_1_r0_d0_0: 1 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ff_inv_1_r0_0: 3 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ss_mux2i_1_r0_0: 47 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_ff_buf_1_r0_0: 4 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ss_mux2i_1_r0_1: 12 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_tt_dfrtp_1_r0_d1_0: 5 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ff_nand2_1_r0_0: 6 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ss_mux2i_1_r0_2: 6 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ff_o22ai_1_r0_0: 77 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_ff_o22ai_1_r0_0: 7 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ss_nand3_2_r0_0: 3 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_ss_nand3_2_r0_0: 1 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ff_nand3_2_r0_0: 8 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ff_o22ai_1_r0_1: 23 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ss_nand3_2_r0_1: 2 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ss_dfrtp_1_r0_d2_0: crash retry 1: ngspice exited with exit status: 1 (); its log says: Error on line 18119 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=    7.129676858600824e-02     m=    1.000000000000000e+00 could not find a valid modelname
- hd_tt_dfrtp_1_r0_d2_0: 1 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ff_a21oi_4_r0_0: 1 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_ff_a21oi_4_r0_0: 17 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ss_dfrtp_1_r0_d3_0: crash retry 1: ngspice exited with exit status: 1 (); its log says: Error on line 18119 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=    7.129676858600824e-02     m=    1.000000000000000e+00 could not find a valid modelname
- hdll_ff_a21oi_4_r0_1: 1 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ff_ebufn_2_r0_0: 7 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ss_dfrtp_1_r0_d4_0: crash retry 1: ngspice exited with exit status: 1 (); its log says: Error on line 18119 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=    7.129676858600824e-02     m=    1.000000000000000e+00 could not find a valid modelname
- hdll_ss_dfrtp_1_r0_d5_0: crash retry 1: ngspice exited with exit status: 1 (); its log says: Error on line 18119 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=    7.129676858600824e-02     m=    1.000000000000000e+00 could not find a valid modelname
- hd_tt_dfrtp_1_r0_d3_0: 1 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ss_o22ai_1_r0_0: 108 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_ff_mux2i_1_r0_0: 42 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_ss_dfrtp_1_r0_d6_0: crash retry 1: ngspice exited with exit status: 1 (); its log says: Error on line 18119 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=    7.129676858600824e-02     m=    1.000000000000000e+00 could not find a valid modelname
- hdll_ff_mux2i_1_r0_1: 12 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ss_dfrtp_1_r0_d7_0: crash retry 1: ngspice exited with exit status: 1 (); its log says: Error on line 18119 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=    7.129676858600824e-02     m=    1.000000000000000e+00 could not find a valid modelname
- hdll_ss_o22ai_1_r0_0: 96 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_ss_ebufn_2_r0_0: 4 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_ss_ebufn_2_r0_0: 2 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ff_o22ai_1_r0_0: 79 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_ff_o22ai_1_r0_0: 5 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ss_o22ai_1_r0_1: 24 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_ss_o22ai_1_r0_1: 5 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ss_dfrtp_1_r0_d0_0: crash retry 1: ngspice exited with exit status: 1 (); its log says: Error on line 18119 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=    7.129676858600824e-02     m=    1.000000000000000e+00 could not find a valid modelname
- hdll_ff_o22ai_1_r0_1: 23 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ss_o22ai_1_r0_2: 1 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_ss_o22ai_1_r0_2: 11 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ss_o22ai_1_r0_1: 41 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_ss_dfrtp_1_r0_d1_0: crash retry 1: ngspice exited with exit status: 1 (); its log says: Error on line 18119 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=    7.129676858600824e-02     m=    1.000000000000000e+00 could not find a valid modelname
- hd_ss_o22ai_1_r0_2: 18 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ff_ebufn_2_r0_0: 7 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ss_ebufn_2_r0_0: 9 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_ss_ebufn_2_r0_0: 3 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ff_ebufn_2_r1_0: 9 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_tt_ebufn_2_r1_0: 11 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_tt_ebufn_2_r1_0: 10 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ss_dfrtp_1_r1_d5_0: 4 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_ff_ebufn_2_r1_0: 12 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ss_dfrtp_1_r1_d2_0: 4 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_ss_dfrtp_1_r1_d3_0: 4 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_ss_dfrtp_1_r1_d4_0: 4 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_ss_dfrtp_1_r2_d5_0: 4 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_ss_dfrtp_1_r2_d0_0: 4 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_ss_dfrtp_1_r2_d6_0: 4 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_ss_dfrtp_1_r2_d7_0: 4 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_ss_dfrtp_1_r2_d3_0: 4 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_ss_dfrtp_1_r2_d4_0: 4 points had not crossed their last threshold by the stop time, running them again with twice the window
