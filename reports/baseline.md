# Characterisation run baseline

Written by `pinor characterize` for run `baseline` from commit 2fa7528618f8 with 6 workers. Times are ngspice wall seconds on one core, model loads included: a deck holds one cell's points for one round, and a pin pair takes its transients' own seconds and an equal share a point of the rest of each deck.
The worst unseen point of a pin pair is the one whose interpolation error is the largest share of its bound (5 % or 2 ps, whichever is larger), over every side state and the largest-of-states table.
The floor of a pin pair is the ngspice time of its final grid points alone, each replayed once at the settings of its last run in one deck a cell, less that deck's model load (timed by a deck of the cell without points), with one model load a worker shared over all points.

In all, 69798 points took 8252 ngspice seconds (0.118 s a point) and the run took 1998 s of wall time. 513 points ran again for too few maximum steps and 991 for a short window. The largest deck peaked at 114 MB.
The floor of the 126 written tables is 2916 s, so they took 2.83 times their floor.

| library | corner | cell | arc | states | grid | worst unseen share of bound | worst unseen (%) | worst unseen (ps) | points | s per point | ratio to floor | peak MB | re-runs | late retries | outcome |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| hd | ff | sky130_fd_sc_hd__inv_1 | A->Y | 1 | 12x14 | 0.47 | 2.34 | 1.763 | 496 | 0.055 | 11.99 | 78 | 3 | 0 | written |
| hd | ff | sky130_fd_sc_hd__buf_1 | A->X | 1 | 12x8 | 0.39 | 2.85 | 0.788 | 286 | 0.103 | 8.72 | 78 | 3 | 0 | written |
| hd | ff | sky130_fd_sc_hd__nand2_1 | A->Y | 1 | 12x11 | 0.45 | 2.26 | 21.612 | 391 | 0.043 | 5.50 | 80 | 2 | 0 | written |
| hd | ff | sky130_fd_sc_hd__nand2_1 | B->Y | 1 | 12x12 | 0.44 | 2306.38 | 0.880 | 426 | 0.050 | 6.21 | 80 | 2 | 0 | written |
| hd | ff | sky130_fd_sc_hd__nand3_2 | A->Y | 1 | 12x11 | 0.29 | 1.75 | 0.574 | 391 | 0.057 | 2.82 | 81 | 3 | 0 | written |
| hd | ff | sky130_fd_sc_hd__nand3_2 | B->Y | 1 | 12x11 | 0.48 | 2.40 | 21.854 | 391 | 0.061 | 2.90 | 81 | 2 | 0 | written |
| hd | ff | sky130_fd_sc_hd__nand3_2 | C->Y | 1 | 12x11 | 0.46 | 2.32 | 21.162 | 391 | 0.076 | 3.43 | 81 | 2 | 0 | written |
| hd | ff | sky130_fd_sc_hd__a21oi_4 | A1->Y | 1 | 12x11 | 0.34 | 1.70 | 0.686 | 391 | 0.101 | 2.35 | 85 | 3 | 0 | written |
| hd | ff | sky130_fd_sc_hd__a21oi_4 | A2->Y | 1 | 12x11 | 0.41 | 2.04 | 0.995 | 391 | 0.114 | 2.53 | 85 | 3 | 1 | written |
| hd | ff | sky130_fd_sc_hd__a21oi_4 | B1->Y | 3 | 15x14 | 0.43 | 2.14 | 0.983 | 1857 | 0.115 | 2.75 | 85 | 12 | 0 | written |
| hd | ff | sky130_fd_sc_hd__mux2i_1 | A0->Y | 2 | 12x11 | 0.48 | 3.00 | 0.969 | 782 | 0.048 | 2.78 | 84 | 4 | 14 | written |
| hd | ff | sky130_fd_sc_hd__mux2i_1 | A1->Y | 2 | 12x11 | 0.48 | 3.00 | 0.969 | 782 | 0.046 | 2.60 | 84 | 4 | 14 | written |
| hd | ff | sky130_fd_sc_hd__mux2i_1 | S->Y | 2 | 12x10 | 0.47 | 2.34 | 13.068 | 712 | 0.061 | 2.76 | 84 | 4 | 14 | written |
| hd | ff | sky130_fd_sc_hd__o22ai_1 | A1->Y | 3 | 12x11 | 0.38 | 2.76 | 0.766 | 1173 | 0.038 | 2.40 | 114 | 7 | 21 | written |
| hd | ff | sky130_fd_sc_hd__o22ai_1 | A2->Y | 3 | 12x13 | 0.47 | 3.64 | 0.939 | 1383 | 0.038 | 2.54 | 114 | 8 | 21 | written |
| hd | ff | sky130_fd_sc_hd__o22ai_1 | B1->Y | 3 | 12x11 | 0.41 | 2.24 | 0.829 | 1173 | 0.036 | 2.40 | 114 | 7 | 18 | written |
| hd | ff | sky130_fd_sc_hd__o22ai_1 | B2->Y | 3 | 13x13 | 0.38 | 1.89 | 0.918 | 1497 | 0.039 | 2.79 | 114 | 8 | 17 | written |
| hd | ff | sky130_fd_sc_hd__ebufn_2 | A->Z | 1 | 12x7 | 0.21 | 1.04 | 1.077 | 251 | 0.087 | 3.07 | 83 | 2 | 0 | written |
| hd | ff | sky130_fd_sc_hd__ebufn_2 | TE_B->Z enable | 1 | 14x12 | 0.37 | 4.78 | 0.739 | 496 | 0.091 | 3.47 | 83 | 2 | 0 | written |
| hd | ff | sky130_fd_sc_hd__ebufn_2 | TE_B->Z disable | 1 | 12x8 | 0.33 | 1.66 | 1.033 | 286 | 0.104 | 3.83 | 83 | 12 | 0 | written |
| hd | ff | sky130_fd_sc_hd__dfrtp_1 | CLK->Q rising_edge | 1 | 11x7 | 0.42 | 2.11 | 3.641 | 231 | 0.992 | 3.42 | 78 | 4 | 0 | written |
| hd | ff | sky130_fd_sc_hd__dfrtp_1 | RESET_B->Q clear | 4 | 11x8 | 0.60 | 2.98 | 1.970 | 1052 | 0.569 | 3.30 | 78 | 8 | 0 | written |
| hd | ss | sky130_fd_sc_hd__inv_1 | A->Y | 1 | 12x11 | 0.48 | 2.42 | 11.538 | 391 | 0.067 | 5.31 | 78 | 3 | 0 | written |
| hd | ss | sky130_fd_sc_hd__buf_1 | A->X | 1 | 12x7 | 0.24 | 1.20 | 0.889 | 251 | 0.141 | 4.25 | 78 | 2 | 7 | written |
| hd | ss | sky130_fd_sc_hd__nand2_1 | A->Y | 1 | 12x10 | 0.53 | 2.64 | 26.680 | 356 | 0.074 | 3.99 | 80 | 2 | 0 | written |
| hd | ss | sky130_fd_sc_hd__nand2_1 | B->Y | 1 | 13x8 | 0.42 | 2.12 | 23.553 | 309 | 0.083 | 3.94 | 80 | 2 | 2 | written |
| hd | ss | sky130_fd_sc_hd__nand3_2 | A->Y | 1 | 12x10 | 0.51 | 2.53 | 23.916 | 356 | 0.099 | 1.85 | 81 | 1 | 0 | written |
| hd | ss | sky130_fd_sc_hd__nand3_2 | B->Y | 1 | 13x9 | 0.50 | 2.50 | 40.881 | 347 | 0.110 | 1.98 | 81 | 1 | 1 | written |
| hd | ss | sky130_fd_sc_hd__nand3_2 | C->Y | 1 | 13x8 | 0.37 | 1.87 | 8.255 | 309 | 0.130 | 2.06 | 81 | 1 | 2 | written |
| hd | ss | sky130_fd_sc_hd__a21oi_4 | A1->Y | 1 | 12x7 | 0.54 | 2.70 | 48.659 | 251 | 0.276 | 1.95 | 83 | 3 | 2 | written |
| hd | ss | sky130_fd_sc_hd__a21oi_4 | A2->Y | 1 | 12x7 | 0.46 | 2.29 | 41.230 | 251 | 0.295 | 1.90 | 83 | 3 | 4 | written |
| hd | ss | sky130_fd_sc_hd__a21oi_4 | B1->Y | 3 | 13x9 | 0.46 | 2.31 | 13.410 | 1041 | 0.238 | 2.04 | 83 | 12 | 7 | written |
| hd | ss | sky130_fd_sc_hd__mux2i_1 | A0->Y | 2 | 13x7 | 0.41 | 2.03 | 35.414 | 542 | 0.120 | 2.19 | 85 | 2 | 25 | written |
| hd | ss | sky130_fd_sc_hd__mux2i_1 | A1->Y | 2 | 13x7 | 0.41 | 2.03 | 35.403 | 542 | 0.124 | 2.27 | 85 | 2 | 25 | written |
| hd | ss | sky130_fd_sc_hd__mux2i_1 | S->Y | 2 | 13x7 | 0.31 | 1.53 | 29.666 | 542 | 0.151 | 2.31 | 85 | 2 | 24 | written |
| hd | ss | sky130_fd_sc_hd__o22ai_1 | A1->Y | 3 | 12x7 | 0.35 | 1.75 | 30.386 | 753 | 0.111 | 2.23 | 102 | 4 | 40 | written |
| hd | ss | sky130_fd_sc_hd__o22ai_1 | A2->Y | 3 | 13x7 | 0.36 | 1.80 | 31.064 | 813 | 0.099 | 2.11 | 102 | 5 | 39 | written |
| hd | ss | sky130_fd_sc_hd__o22ai_1 | B1->Y | 3 | 13x7 | 0.41 | 2.03 | 34.512 | 813 | 0.097 | 2.13 | 102 | 4 | 36 | written |
| hd | ss | sky130_fd_sc_hd__o22ai_1 | B2->Y | 3 | 13x7 | 0.42 | 2.08 | 35.072 | 813 | 0.089 | 2.03 | 102 | 5 | 34 | written |
| hd | ss | sky130_fd_sc_hd__ebufn_2 | A->Z | 1 | 11x7 | 0.40 | 2.02 | 24.153 | 231 | 0.148 | 2.10 | 83 | 0 | 5 | written |
| hd | ss | sky130_fd_sc_hd__ebufn_2 | TE_B->Z enable | 1 | 12x7 | 0.13 | 0.66 | 17.280 | 251 | 0.172 | 2.26 | 83 | 0 | 4 | written |
| hd | ss | sky130_fd_sc_hd__ebufn_2 | TE_B->Z disable | 1 | 13x7 | 0.30 | 2.41 | 0.599 | 271 | 0.162 | 2.36 | 83 | 3 | 0 | written |
| hd | ss | sky130_fd_sc_hd__dfrtp_1 | CLK->Q rising_edge | 1 | 11x7 | 0.35 | 1.75 | 23.864 | 231 | 1.340 | 2.44 | 82 | 0 | 0 | written |
| hd | ss | sky130_fd_sc_hd__dfrtp_1 | RESET_B->Q clear | 4 | 12x11 | 0.45 | 2.25 | 1.525 | 1564 | 0.900 | 2.72 | 82 | 0 | 40 | written |
| hd | tt | sky130_fd_sc_hd__inv_1 | A->Y | 1 | 13x15 | 0.36 | 2.68 | 0.721 | 575 | 0.062 | 11.34 | 79 | 3 | 0 | written |
| hd | tt | sky130_fd_sc_hd__buf_1 | A->X | 1 | 12x7 | 0.36 | 1.80 | 1.619 | 251 | 0.114 | 9.43 | 78 | 3 | 0 | written |
| hd | tt | sky130_fd_sc_hd__nand2_1 | A->Y | 1 | 12x13 | 0.52 | 3.29 | 1.031 | 461 | 0.049 | 6.23 | 80 | 2 | 0 | written |
| hd | tt | sky130_fd_sc_hd__nand2_1 | B->Y | 1 | 13x12 | 0.44 | 2.19 | 23.214 | 461 | 0.049 | 5.89 | 80 | 2 | 0 | written |
| hd | tt | sky130_fd_sc_hd__nand3_2 | A->Y | 1 | 12x12 | 0.58 | 2.96 | 1.152 | 426 | 0.057 | 2.80 | 81 | 2 | 0 | written |
| hd | tt | sky130_fd_sc_hd__nand3_2 | B->Y | 1 | 12x12 | 0.45 | 2.23 | 1.249 | 426 | 0.059 | 2.74 | 81 | 2 | 0 | written |
| hd | tt | sky130_fd_sc_hd__nand3_2 | C->Y | 1 | 13x11 | 0.56 | 2.82 | 23.801 | 423 | 0.072 | 3.15 | 81 | 2 | 0 | written |
| hd | tt | sky130_fd_sc_hd__a21oi_4 | A1->Y | 1 | 12x10 | 0.46 | 2.30 | 2.043 | 356 | 0.113 | 2.37 | 84 | 3 | 0 | written |
| hd | tt | sky130_fd_sc_hd__a21oi_4 | A2->Y | 1 | 12x10 | 0.43 | 2.15 | 2.472 | 356 | 0.130 | 2.57 | 84 | 3 | 2 | written |
| hd | tt | sky130_fd_sc_hd__a21oi_4 | B1->Y | 3 | 14x12 | 0.61 | 16.24 | 1.228 | 1488 | 0.133 | 2.67 | 84 | 12 | 0 | written |
| hd | tt | sky130_fd_sc_hd__mux2i_1 | A0->Y | 2 | 12x11 | 0.69 | 3.59 | 1.370 | 782 | 0.055 | 2.90 | 84 | 4 | 14 | written |
| hd | tt | sky130_fd_sc_hd__mux2i_1 | A1->Y | 2 | 12x11 | 0.68 | 3.59 | 1.369 | 782 | 0.050 | 2.65 | 84 | 4 | 14 | written |
| hd | tt | sky130_fd_sc_hd__mux2i_1 | S->Y | 2 | 12x7 | 0.42 | 2.08 | 3.469 | 502 | 0.075 | 2.73 | 84 | 4 | 14 | written |
| hd | tt | sky130_fd_sc_hd__o22ai_1 | A1->Y | 3 | 12x7 | 0.50 | 2.50 | 14.405 | 753 | 0.051 | 2.52 | 102 | 7 | 21 | written |
| hd | tt | sky130_fd_sc_hd__o22ai_1 | A2->Y | 3 | 13x11 | 0.56 | 3.18 | 1.125 | 1269 | 0.043 | 2.61 | 102 | 8 | 21 | written |
| hd | tt | sky130_fd_sc_hd__o22ai_1 | B1->Y | 3 | 12x7 | 0.55 | 2.73 | 15.743 | 753 | 0.046 | 2.41 | 102 | 7 | 21 | written |
| hd | tt | sky130_fd_sc_hd__o22ai_1 | B2->Y | 3 | 13x12 | 0.54 | 10.68 | 1.076 | 1383 | 0.039 | 2.63 | 102 | 8 | 18 | written |
| hd | tt | sky130_fd_sc_hd__ebufn_2 | A->Z | 1 | 12x7 | 0.16 | 0.82 | 1.704 | 251 | 0.093 | 3.19 | 83 | 2 | 0 | written |
| hd | tt | sky130_fd_sc_hd__ebufn_2 | TE_B->Z enable | 1 | 12x7 | 0.27 | 1.36 | 12.098 | 251 | 0.096 | 3.07 | 83 | 2 | 0 | written |
| hd | tt | sky130_fd_sc_hd__ebufn_2 | TE_B->Z disable | 1 | 12x8 | 0.54 | 2.70 | 11.360 | 286 | 0.105 | 3.91 | 83 | 12 | 0 | written |
| hd | tt | sky130_fd_sc_hd__dfrtp_1 | CLK->Q rising_edge | 1 | 11x7 | 0.39 | 1.93 | 5.363 | 231 | 0.977 | 3.32 | 78 | 4 | 0 | written |
| hd | tt | sky130_fd_sc_hd__dfrtp_1 | RESET_B->Q clear | 4 | 11x9 | 0.53 | 2.67 | 1.088 | 1180 | 0.565 | 3.14 | 78 | 8 | 0 | written |
| hdll | ff | sky130_fd_sc_hdll__inv_1 | A->Y | 1 | 12x13 | 0.41 | 17.49 | 0.818 | 461 | 0.062 | 11.48 | 78 | 3 | 0 | written |
| hdll | ff | sky130_fd_sc_hdll__buf_1 | A->X | 1 | 12x7 | 0.38 | 1.91 | 0.958 | 251 | 0.096 | 8.09 | 78 | 4 | 0 | written |
| hdll | ff | sky130_fd_sc_hdll__nand2_1 | A->Y | 1 | 12x11 | 0.44 | 2.22 | 22.494 | 391 | 0.042 | 5.75 | 80 | 3 | 0 | written |
| hdll | ff | sky130_fd_sc_hdll__nand2_1 | B->Y | 1 | 12x11 | 0.43 | 2.17 | 22.155 | 391 | 0.043 | 5.88 | 80 | 3 | 0 | written |
| hdll | ff | sky130_fd_sc_hdll__nand3_2 | A->Y | 1 | 12x9 | 0.56 | 2.82 | 2.985 | 321 | 0.048 | 4.62 | 81 | 3 | 0 | written |
| hdll | ff | sky130_fd_sc_hdll__nand3_2 | B->Y | 1 | 12x9 | 0.56 | 2.80 | 2.852 | 321 | 0.047 | 4.37 | 81 | 3 | 0 | written |
| hdll | ff | sky130_fd_sc_hdll__nand3_2 | C->Y | 1 | 12x9 | 0.46 | 2.28 | 18.716 | 321 | 0.045 | 4.09 | 81 | 2 | 0 | written |
| hdll | ff | sky130_fd_sc_hdll__a21oi_4 | A1->Y | 1 | 12x9 | 0.32 | 1.61 | 1.291 | 321 | 0.037 | 3.22 | 86 | 3 | 0 | written |
| hdll | ff | sky130_fd_sc_hdll__a21oi_4 | A2->Y | 1 | 12x9 | 0.35 | 1.74 | 1.255 | 321 | 0.049 | 4.31 | 86 | 3 | 1 | written |
| hdll | ff | sky130_fd_sc_hdll__a21oi_4 | B1->Y | 3 | 17x13 | 0.47 | 2.72 | 0.948 | 1953 | 0.036 | 3.29 | 86 | 12 | 0 | written |
| hdll | ff | sky130_fd_sc_hdll__mux2i_1 | A0->Y | 2 | 12x7 | 0.56 | 2.82 | 2.169 | 502 | 0.054 | 3.18 | 85 | 4 | 14 | written |
| hdll | ff | sky130_fd_sc_hdll__mux2i_1 | A1->Y | 2 | 12x7 | 0.56 | 2.82 | 2.171 | 502 | 0.054 | 3.15 | 85 | 4 | 14 | written |
| hdll | ff | sky130_fd_sc_hdll__mux2i_1 | S->Y | 2 | 12x7 | 0.39 | 1.93 | 8.083 | 502 | 0.066 | 3.13 | 85 | 4 | 14 | written |
| hdll | ff | sky130_fd_sc_hdll__o22ai_1 | A1->Y | 3 | 12x7 | 0.49 | 2.46 | 10.019 | 753 | 0.040 | 2.62 | 102 | 6 | 21 | written |
| hdll | ff | sky130_fd_sc_hdll__o22ai_1 | A2->Y | 3 | 12x10 | 0.54 | 2.70 | 10.731 | 1068 | 0.037 | 2.69 | 102 | 8 | 21 | written |
| hdll | ff | sky130_fd_sc_hdll__o22ai_1 | B1->Y | 3 | 12x7 | 0.52 | 2.58 | 10.588 | 753 | 0.039 | 2.60 | 102 | 6 | 20 | written |
| hdll | ff | sky130_fd_sc_hdll__o22ai_1 | B2->Y | 3 | 13x11 | 0.57 | 2.84 | 11.347 | 1269 | 0.035 | 2.72 | 102 | 8 | 17 | written |
| hdll | ff | sky130_fd_sc_hdll__ebufn_2 | A->Z | 1 | 12x7 | 0.16 | 0.82 | 1.063 | 251 | 0.065 | 3.64 | 83 | 2 | 0 | written |
| hdll | ff | sky130_fd_sc_hdll__ebufn_2 | TE_B->Z enable | 1 | 12x7 | 0.49 | 2.47 | 3.875 | 251 | 0.067 | 3.81 | 83 | 2 | 0 | written |
| hdll | ff | sky130_fd_sc_hdll__ebufn_2 | TE_B->Z disable | 1 | 12x7 | 0.51 | 2.53 | 13.461 | 251 | 0.085 | 4.82 | 83 | 15 | 0 | written |
| hdll | ff | sky130_fd_sc_hdll__dfrtp_1 | CLK->Q rising_edge | 1 | 11x7 | - | - | - | 0 | - | - | 0 | 0 | 0 | left out: the kit's netlist does not simulate with this run's models: hdll_ff_dfrtp_1_r0_d0_0: ngspice exited with exit status: 1 (); its log says: Error on line 12336 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=   -7.129676858600824e-02     m=    1.000000000000000e+00 could not find a valid modelname |
| hdll | ff | sky130_fd_sc_hdll__dfrtp_1 | RESET_B->Q clear | 4 | 11x7 | - | - | - | 0 | - | - | 0 | 0 | 0 | left out: the kit's netlist does not simulate with this run's models: hdll_ff_dfrtp_1_r0_d0_0: ngspice exited with exit status: 1 (); its log says: Error on line 12336 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=   -7.129676858600824e-02     m=    1.000000000000000e+00 could not find a valid modelname |
| hdll | ss | sky130_fd_sc_hdll__inv_1 | A->Y | 1 | 12x9 | 0.58 | 2.92 | 38.302 | 321 | 0.081 | 7.60 | 78 | 3 | 0 | written |
| hdll | ss | sky130_fd_sc_hdll__buf_1 | A->X | 1 | 11x7 | 0.54 | 2.68 | 2.203 | 231 | 0.125 | 5.34 | 78 | 2 | 3 | written |
| hdll | ss | sky130_fd_sc_hdll__nand2_1 | A->Y | 1 | 12x9 | 0.56 | 2.79 | 45.636 | 321 | 0.063 | 3.95 | 80 | 2 | 0 | written |
| hdll | ss | sky130_fd_sc_hdll__nand2_1 | B->Y | 1 | 13x8 | 0.40 | 2.00 | 30.848 | 309 | 0.077 | 4.33 | 80 | 2 | 1 | written |
| hdll | ss | sky130_fd_sc_hdll__nand3_2 | A->Y | 1 | 13x10 | 0.41 | 2.04 | 0.947 | 385 | 0.056 | 2.69 | 81 | 1 | 0 | written |
| hdll | ss | sky130_fd_sc_hdll__nand3_2 | B->Y | 1 | 13x9 | 0.36 | 1.81 | 8.614 | 347 | 0.068 | 2.94 | 81 | 1 | 1 | written |
| hdll | ss | sky130_fd_sc_hdll__nand3_2 | C->Y | 1 | 13x8 | 0.43 | 2.13 | 47.520 | 309 | 0.073 | 2.89 | 81 | 1 | 1 | written |
| hdll | ss | sky130_fd_sc_hdll__a21oi_4 | A1->Y | 1 | 13x7 | 0.44 | 2.20 | 20.416 | 271 | 0.076 | 2.45 | 83 | 3 | 2 | written |
| hdll | ss | sky130_fd_sc_hdll__a21oi_4 | A2->Y | 1 | 12x7 | 0.35 | 1.75 | 26.618 | 251 | 0.104 | 2.93 | 83 | 3 | 4 | written |
| hdll | ss | sky130_fd_sc_hdll__a21oi_4 | B1->Y | 3 | 13x8 | 0.34 | 1.69 | 9.470 | 927 | 0.077 | 2.65 | 83 | 12 | 4 | written |
| hdll | ss | sky130_fd_sc_hdll__mux2i_1 | A0->Y | 2 | 14x7 | 0.35 | 1.75 | 25.084 | 582 | 0.098 | 2.40 | 84 | 2 | 19 | written |
| hdll | ss | sky130_fd_sc_hdll__mux2i_1 | A1->Y | 2 | 14x7 | 0.35 | 1.75 | 25.080 | 582 | 0.095 | 2.37 | 84 | 2 | 19 | written |
| hdll | ss | sky130_fd_sc_hdll__mux2i_1 | S->Y | 2 | 12x7 | 0.46 | 2.30 | 0.970 | 502 | 0.136 | 2.59 | 84 | 2 | 21 | written |
| hdll | ss | sky130_fd_sc_hdll__o22ai_1 | A1->Y | 3 | 12x7 | 0.29 | 1.62 | 0.577 | 753 | 0.086 | 2.26 | 102 | 3 | 33 | written |
| hdll | ss | sky130_fd_sc_hdll__o22ai_1 | A2->Y | 3 | 13x7 | 0.33 | 2.18 | 0.666 | 813 | 0.079 | 2.23 | 102 | 5 | 33 | written |
| hdll | ss | sky130_fd_sc_hdll__o22ai_1 | B1->Y | 3 | 12x7 | 0.40 | 2.27 | 0.801 | 753 | 0.081 | 2.20 | 102 | 3 | 30 | written |
| hdll | ss | sky130_fd_sc_hdll__o22ai_1 | B2->Y | 3 | 14x7 | 0.36 | 1.78 | 24.200 | 873 | 0.067 | 2.14 | 102 | 5 | 25 | written |
| hdll | ss | sky130_fd_sc_hdll__ebufn_2 | A->Z | 1 | 11x7 | 0.37 | 1.85 | 19.575 | 231 | 0.098 | 2.63 | 83 | 0 | 3 | written |
| hdll | ss | sky130_fd_sc_hdll__ebufn_2 | TE_B->Z enable | 1 | 11x7 | 0.36 | 1.78 | 24.582 | 231 | 0.100 | 2.61 | 83 | 0 | 1 | written |
| hdll | ss | sky130_fd_sc_hdll__ebufn_2 | TE_B->Z disable | 1 | 13x7 | 0.23 | 1.17 | 0.553 | 271 | 0.125 | 3.32 | 83 | 2 | 0 | written |
| hdll | ss | sky130_fd_sc_hdll__dfrtp_1 | CLK->Q rising_edge | 1 | 11x7 | - | - | - | 0 | - | - | 0 | 0 | 0 | left out: the kit's netlist does not simulate with this run's models: hdll_ss_dfrtp_1_r0_d0_0: ngspice exited with exit status: 1 (); its log says: Error on line 18119 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=    7.129676858600824e-02     m=    1.000000000000000e+00 could not find a valid modelname |
| hdll | ss | sky130_fd_sc_hdll__dfrtp_1 | RESET_B->Q clear | 4 | 11x7 | - | - | - | 0 | - | - | 0 | 0 | 0 | left out: the kit's netlist does not simulate with this run's models: hdll_ss_dfrtp_1_r0_d0_0: ngspice exited with exit status: 1 (); its log says: Error on line 18119 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=    7.129676858600824e-02     m=    1.000000000000000e+00 could not find a valid modelname |
| hdll | tt | sky130_fd_sc_hdll__inv_1 | A->Y | 1 | 12x13 | 0.40 | 2.00 | 0.808 | 461 | 0.058 | 10.51 | 78 | 3 | 0 | written |
| hdll | tt | sky130_fd_sc_hdll__buf_1 | A->X | 1 | 12x7 | 0.28 | 1.38 | 1.186 | 251 | 0.107 | 8.64 | 78 | 4 | 0 | written |
| hdll | tt | sky130_fd_sc_hdll__nand2_1 | A->Y | 1 | 12x10 | 0.47 | 2.33 | 21.845 | 356 | 0.053 | 6.62 | 79 | 2 | 0 | written |
| hdll | tt | sky130_fd_sc_hdll__nand2_1 | B->Y | 1 | 12x8 | 0.57 | 2.85 | 4.732 | 286 | 0.054 | 5.94 | 79 | 2 | 0 | written |
| hdll | tt | sky130_fd_sc_hdll__nand3_2 | A->Y | 1 | 12x10 | 0.54 | 2.69 | 4.143 | 356 | 0.051 | 4.70 | 81 | 3 | 0 | written |
| hdll | tt | sky130_fd_sc_hdll__nand3_2 | B->Y | 1 | 12x9 | 0.57 | 2.85 | 22.767 | 321 | 0.049 | 4.22 | 81 | 2 | 0 | written |
| hdll | tt | sky130_fd_sc_hdll__nand3_2 | C->Y | 1 | 12x8 | 0.55 | 2.75 | 22.148 | 286 | 0.048 | 3.79 | 81 | 2 | 0 | written |
| hdll | tt | sky130_fd_sc_hdll__a21oi_4 | A1->Y | 1 | 12x7 | 0.58 | 2.90 | 12.248 | 251 | 0.041 | 3.10 | 83 | 3 | 0 | written |
| hdll | tt | sky130_fd_sc_hdll__a21oi_4 | A2->Y | 1 | 12x7 | 0.49 | 2.46 | 9.734 | 251 | 0.054 | 3.92 | 83 | 3 | 2 | written |
| hdll | tt | sky130_fd_sc_hdll__a21oi_4 | B1->Y | 3 | 12x11 | 0.53 | 2.93 | 1.063 | 1173 | 0.050 | 3.73 | 83 | 14 | 1 | written |
| hdll | tt | sky130_fd_sc_hdll__mux2i_1 | A0->Y | 2 | 12x7 | 0.44 | 2.18 | 10.368 | 502 | 0.057 | 3.27 | 85 | 4 | 14 | written |
| hdll | tt | sky130_fd_sc_hdll__mux2i_1 | A1->Y | 2 | 12x7 | 0.44 | 2.18 | 10.367 | 502 | 0.061 | 3.51 | 85 | 4 | 14 | written |
| hdll | tt | sky130_fd_sc_hdll__mux2i_1 | S->Y | 2 | 12x7 | 0.31 | 1.95 | 0.630 | 502 | 0.073 | 3.41 | 85 | 4 | 14 | written |
| hdll | tt | sky130_fd_sc_hdll__o22ai_1 | A1->Y | 3 | 12x7 | 0.37 | 1.86 | 8.381 | 753 | 0.049 | 3.03 | 102 | 6 | 21 | written |
| hdll | tt | sky130_fd_sc_hdll__o22ai_1 | A2->Y | 3 | 12x7 | 0.41 | 2.06 | 9.037 | 753 | 0.046 | 2.78 | 102 | 8 | 21 | written |
| hdll | tt | sky130_fd_sc_hdll__o22ai_1 | B1->Y | 3 | 12x7 | 0.41 | 2.05 | 9.196 | 753 | 0.043 | 2.70 | 102 | 6 | 21 | written |
| hdll | tt | sky130_fd_sc_hdll__o22ai_1 | B2->Y | 3 | 12x7 | 0.45 | 2.27 | 9.871 | 753 | 0.043 | 2.65 | 102 | 8 | 19 | written |
| hdll | tt | sky130_fd_sc_hdll__ebufn_2 | A->Z | 1 | 11x7 | 0.45 | 2.24 | 5.017 | 231 | 0.058 | 3.37 | 83 | 1 | 0 | written |
| hdll | tt | sky130_fd_sc_hdll__ebufn_2 | TE_B->Z enable | 1 | 12x7 | 0.22 | 1.12 | 9.380 | 251 | 0.071 | 3.69 | 83 | 2 | 0 | written |
| hdll | tt | sky130_fd_sc_hdll__ebufn_2 | TE_B->Z disable | 1 | 12x8 | 0.48 | 2.42 | 10.077 | 286 | 0.092 | 5.43 | 83 | 14 | 0 | written |
| hdll | tt | sky130_fd_sc_hdll__dfrtp_1 | CLK->Q rising_edge | 1 | 11x7 | - | - | - | 0 | - | - | 0 | 0 | 0 | left out: the kit's netlist does not simulate with this run's models: hdll_tt_dfrtp_1_r0_d0_0: ngspice exited with exit status: 1 (); its log says: Error on line 770 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=    0.000000000000000e+00     m=    1.000000000000000e+00 could not find a valid modelname |
| hdll | tt | sky130_fd_sc_hdll__dfrtp_1 | RESET_B->Q clear | 4 | 11x7 | - | - | - | 0 | - | - | 0 | 0 | 0 | left out: the kit's netlist does not simulate with this run's models: hdll_tt_dfrtp_1_r0_d0_0: ngspice exited with exit status: 1 (); its log says: Error on line 770 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=    0.000000000000000e+00     m=    1.000000000000000e+00 could not find a valid modelname |

## By library and corner

The ratio to the floor of a library and corner takes the tables whose floor was timed.

| library | corner | tables | points | ngspice s | s per point | ratio to floor | re-runs | late retries | largest deck peak MB |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| hd | ff | 22 | 15229 | 1706 | 0.112 | 3.13 | 105 | 120 | 114 |
| hd | ss | 22 | 11228 | 2986 | 0.266 | 2.45 | 57 | 297 | 102 |
| hd | tt | 22 | 13646 | 1745 | 0.128 | 3.07 | 104 | 125 | 102 |
| hdll | ff | 22 | 11154 | 514 | 0.046 | 3.54 | 98 | 122 | 102 |
| hdll | ss | 22 | 9263 | 793 | 0.086 | 2.64 | 54 | 200 | 102 |
| hdll | tt | 22 | 9278 | 508 | 0.055 | 3.75 | 95 | 127 | 102 |

## Falling entries

An entry falls when it is smaller than the entry at the next smaller load in its ramp row, and equal neighbours do not fall. The lists cover the cell_rise, cell_fall, rise_transition and fall_transition tables of every timing group of the written cells, Pinor's from this run and the kit's from its Liberty of the same corner for the same pin pairs.
Along the ramp axis, an entry of a slew table falls when it is smaller than the entry at the next shorter ramp in its load column. These falls are counted for Pinor's rise_transition and fall_transition tables, each table with the largest of its falls, and are not listed one by one.
Values and falls are in ps and loads in fF, and a fall in per cent is of the lower-load value. At each kit fall, Pinor's values are read at the same ramp and loads without interpolation, from the group that stands for the same side states as the kit's, judged by the meaning of its `when` and, for a unate group, its sense.
A group of a three-state output is matched by its `timing_type` as well, and a kit group without one is combinational. A kit type that ends in _rise or _fall holds the tables of that output edge alone, and its `when` may name the inputs that Pinor's transients of that edge hold at a level.

### hd ff

Pinor's tables hold 0 falling entries and the kit's hold 0.
2 kit tables are scalars without a load axis, so they hold no fall and are not listed: sky130_fd_sc_hd__ebufn_2 TE_B->Z - (three_state_disable) rise_transition, sky130_fd_sc_hd__ebufn_2 TE_B->Z - (three_state_disable) fall_transition.

Along the ramp axis, Pinor's rise_transition and fall_transition tables hold 1567 falling entries in 87 of their 89 tables.

| cell | arc | state | table | falls | largest fall (ps) | load (fF) | ramp (ns) | next ramp (ns) |
|---|---|---|---|---:|---:|---:|---:|---:|
| sky130_fd_sc_hd__inv_1 | A->Y | - | rise_transition | 26 | 0.0390 | 59.935 | 0.0231 | 0.0381 |
| sky130_fd_sc_hd__inv_1 | A->Y | - | fall_transition | 13 | 0.0430 | 168.743 | 0.0878 | 0.1225 |
| sky130_fd_sc_hd__buf_1 | A->X | - | rise_transition | 7 | 0.0300 | 185.862 | 0.0231 | 0.0381 |
| sky130_fd_sc_hd__buf_1 | A->X | - | fall_transition | 6 | 0.0400 | 185.862 | 0.0531 | 0.0878 |
| sky130_fd_sc_hd__nand2_1 | A->Y | - | rise_transition | 11 | 0.0360 | 57.134 | 0.0878 | 0.1225 |
| sky130_fd_sc_hd__nand2_1 | A->Y | - | fall_transition | 12 | 0.0300 | 57.134 | 0.0381 | 0.0531 |
| sky130_fd_sc_hd__nand2_1 | B->Y | - | rise_transition | 19 | 0.0370 | 57.134 | 0.0531 | 0.0878 |
| sky130_fd_sc_hd__nand2_1 | B->Y | - | fall_transition | 11 | 0.0640 | 84.095 | 0.0381 | 0.0531 |
| sky130_fd_sc_hd__nand3_2 | A->Y | - | rise_transition | 16 | 0.0620 | 210.673 | 0.0100 | 0.0231 |
| sky130_fd_sc_hd__nand3_2 | A->Y | - | fall_transition | 17 | 0.1513 | 4.282 | 0.0100 | 0.0231 |
| sky130_fd_sc_hd__nand3_2 | B->Y | - | rise_transition | 16 | 0.0400 | 314.036 | 0.2024 | 0.2823 |
| sky130_fd_sc_hd__nand3_2 | B->Y | - | fall_transition | 11 | 0.0360 | 107.311 | 0.0878 | 0.1225 |
| sky130_fd_sc_hd__nand3_2 | C->Y | - | rise_transition | 21 | 0.1911 | 0.500 | 0.0100 | 0.0231 |
| sky130_fd_sc_hd__nand3_2 | C->Y | - | fall_transition | 10 | 0.0500 | 314.036 | 0.0381 | 0.0531 |
| sky130_fd_sc_hd__a21oi_4 | A1->Y | - | rise_transition | 13 | 0.0200 | 317.698 | 0.0878 | 0.1225 |
| sky130_fd_sc_hd__a21oi_4 | A1->Y | - | fall_transition | 15 | 0.1370 | 8.451 | 0.0100 | 0.0231 |
| sky130_fd_sc_hd__a21oi_4 | A2->Y | - | rise_transition | 10 | 0.0500 | 213.025 | 0.0878 | 0.1225 |
| sky130_fd_sc_hd__a21oi_4 | A2->Y | - | fall_transition | 12 | 0.0489 | 8.451 | 0.0100 | 0.0231 |
| sky130_fd_sc_hd__a21oi_4 | B1->Y | - | rise_transition | 42 | 0.2322 | 4.299 | 0.0231 | 0.0381 |
| sky130_fd_sc_hd__a21oi_4 | B1->Y | - | fall_transition | 11 | 0.0250 | 317.698 | 0.0618 | 0.0705 |
| sky130_fd_sc_hd__a21oi_4 | B1->Y | !A1&!A2 | rise_transition | 24 | 0.0720 | 317.698 | 0.1225 | 0.2024 |
| sky130_fd_sc_hd__a21oi_4 | B1->Y | !A1&!A2 | fall_transition | 8 | 0.0300 | 317.698 | 0.0531 | 0.0618 |
| sky130_fd_sc_hd__a21oi_4 | B1->Y | !A1&A2 | rise_transition | 39 | 0.3232 | 2.882 | 0.0100 | 0.0231 |
| sky130_fd_sc_hd__a21oi_4 | B1->Y | !A1&A2 | fall_transition | 9 | 0.0110 | 213.025 | 0.0618 | 0.0705 |
| sky130_fd_sc_hd__a21oi_4 | B1->Y | A1&!A2 | rise_transition | 42 | 0.2322 | 4.299 | 0.0231 | 0.0381 |
| sky130_fd_sc_hd__a21oi_4 | B1->Y | A1&!A2 | fall_transition | 11 | 0.0250 | 317.698 | 0.0618 | 0.0705 |
| sky130_fd_sc_hd__mux2i_1 | A0->Y | - | rise_transition | 24 | 0.1682 | 0.500 | 0.0100 | 0.0231 |
| sky130_fd_sc_hd__mux2i_1 | A0->Y | - | fall_transition | 19 | 0.0811 | 5.175 | 0.0231 | 0.0381 |
| sky130_fd_sc_hd__mux2i_1 | A0->Y | !A1&!S | rise_transition | 24 | 0.1682 | 0.500 | 0.0100 | 0.0231 |
| sky130_fd_sc_hd__mux2i_1 | A0->Y | !A1&!S | fall_transition | 21 | 0.2050 | 1.225 | 0.0100 | 0.0231 |
| sky130_fd_sc_hd__mux2i_1 | A0->Y | A1&!S | rise_transition | 25 | 0.1073 | 0.500 | 0.0231 | 0.0381 |
| sky130_fd_sc_hd__mux2i_1 | A0->Y | A1&!S | fall_transition | 18 | 0.0720 | 108.042 | 0.2024 | 0.2823 |
| sky130_fd_sc_hd__mux2i_1 | A1->Y | - | rise_transition | 24 | 0.1922 | 0.500 | 0.0100 | 0.0231 |
| sky130_fd_sc_hd__mux2i_1 | A1->Y | - | fall_transition | 19 | 0.0560 | 108.042 | 0.1225 | 0.2024 |
| sky130_fd_sc_hd__mux2i_1 | A1->Y | !A0&S | rise_transition | 24 | 0.1922 | 0.500 | 0.0100 | 0.0231 |
| sky130_fd_sc_hd__mux2i_1 | A1->Y | !A0&S | fall_transition | 21 | 0.1753 | 1.225 | 0.0100 | 0.0231 |
| sky130_fd_sc_hd__mux2i_1 | A1->Y | A0&S | rise_transition | 29 | 0.1386 | 0.500 | 0.0231 | 0.0381 |
| sky130_fd_sc_hd__mux2i_1 | A1->Y | A0&S | fall_transition | 14 | 0.0220 | 44.105 | 0.0231 | 0.0381 |
| sky130_fd_sc_hd__mux2i_1 | S->Y | - | fall_transition | 2 | 0.0290 | 108.042 | 0.0878 | 0.1225 |
| sky130_fd_sc_hd__mux2i_1 | S->Y | !A0&A1 | rise_transition | 3 | 0.0430 | 44.105 | 0.0878 | 0.1225 |
| sky130_fd_sc_hd__mux2i_1 | S->Y | !A0&A1 | fall_transition | 2 | 0.0210 | 108.042 | 0.0381 | 0.0531 |
| sky130_fd_sc_hd__mux2i_1 | S->Y | A0&!A1 | fall_transition | 2 | 0.0290 | 108.042 | 0.0878 | 0.1225 |
| sky130_fd_sc_hd__o22ai_1 | A1->Y | - | rise_transition | 14 | 0.0550 | 31.878 | 0.0100 | 0.0231 |
| sky130_fd_sc_hd__o22ai_1 | A1->Y | - | fall_transition | 19 | 0.0650 | 111.704 | 0.0878 | 0.1225 |
| sky130_fd_sc_hd__o22ai_1 | A1->Y | !A2&!B1&B2 | rise_transition | 19 | 0.0490 | 31.878 | 0.0100 | 0.0231 |
| sky130_fd_sc_hd__o22ai_1 | A1->Y | !A2&!B1&B2 | fall_transition | 11 | 0.0600 | 111.704 | 0.0878 | 0.1225 |
| sky130_fd_sc_hd__o22ai_1 | A1->Y | !A2&B1&!B2 | rise_transition | 14 | 0.0550 | 31.878 | 0.0100 | 0.0231 |
| sky130_fd_sc_hd__o22ai_1 | A1->Y | !A2&B1&!B2 | fall_transition | 19 | 0.0650 | 111.704 | 0.0878 | 0.1225 |
| sky130_fd_sc_hd__o22ai_1 | A1->Y | !A2&B1&B2 | rise_transition | 17 | 0.0510 | 45.347 | 0.2024 | 0.2823 |
| sky130_fd_sc_hd__o22ai_1 | A1->Y | !A2&B1&B2 | fall_transition | 12 | 0.0480 | 111.704 | 0.0231 | 0.0381 |
| sky130_fd_sc_hd__o22ai_1 | A2->Y | - | rise_transition | 31 | 0.1239 | 0.500 | 0.0231 | 0.0381 |
| sky130_fd_sc_hd__o22ai_1 | A2->Y | - | fall_transition | 21 | 0.0720 | 111.704 | 0.2024 | 0.2823 |
| sky130_fd_sc_hd__o22ai_1 | A2->Y | !A1&!B1&B2 | rise_transition | 32 | 0.1277 | 0.500 | 0.0231 | 0.0381 |
| sky130_fd_sc_hd__o22ai_1 | A2->Y | !A1&!B1&B2 | fall_transition | 14 | 0.0850 | 111.704 | 0.0878 | 0.1225 |
| sky130_fd_sc_hd__o22ai_1 | A2->Y | !A1&B1&!B2 | rise_transition | 31 | 0.1239 | 0.500 | 0.0231 | 0.0381 |
| sky130_fd_sc_hd__o22ai_1 | A2->Y | !A1&B1&!B2 | fall_transition | 21 | 0.0720 | 111.704 | 0.2024 | 0.2823 |
| sky130_fd_sc_hd__o22ai_1 | A2->Y | !A1&B1&B2 | rise_transition | 31 | 0.0510 | 45.347 | 0.2024 | 0.2823 |
| sky130_fd_sc_hd__o22ai_1 | A2->Y | !A1&B1&B2 | fall_transition | 11 | 0.0390 | 111.704 | 0.0231 | 0.0381 |
| sky130_fd_sc_hd__o22ai_1 | B1->Y | - | rise_transition | 18 | 0.0580 | 45.347 | 0.0531 | 0.0878 |
| sky130_fd_sc_hd__o22ai_1 | B1->Y | - | fall_transition | 19 | 0.1658 | 0.500 | 0.0100 | 0.0231 |
| sky130_fd_sc_hd__o22ai_1 | B1->Y | !A1&A2&!B2 | rise_transition | 22 | 0.0560 | 45.347 | 0.0381 | 0.0531 |
| sky130_fd_sc_hd__o22ai_1 | B1->Y | !A1&A2&!B2 | fall_transition | 14 | 0.0800 | 111.704 | 0.0231 | 0.0381 |
| sky130_fd_sc_hd__o22ai_1 | B1->Y | A1&!A2&!B2 | rise_transition | 18 | 0.0580 | 45.347 | 0.0531 | 0.0878 |
| sky130_fd_sc_hd__o22ai_1 | B1->Y | A1&!A2&!B2 | fall_transition | 19 | 0.1658 | 0.500 | 0.0100 | 0.0231 |
| sky130_fd_sc_hd__o22ai_1 | B1->Y | A1&A2&!B2 | rise_transition | 19 | 0.0460 | 45.347 | 0.2024 | 0.2823 |
| sky130_fd_sc_hd__o22ai_1 | B1->Y | A1&A2&!B2 | fall_transition | 15 | 0.0650 | 111.704 | 0.0231 | 0.0381 |
| sky130_fd_sc_hd__o22ai_1 | B2->Y | - | rise_transition | 31 | 0.1630 | 0.500 | 0.0100 | 0.0231 |
| sky130_fd_sc_hd__o22ai_1 | B2->Y | - | fall_transition | 22 | 0.2291 | 1.232 | 0.0100 | 0.0231 |
| sky130_fd_sc_hd__o22ai_1 | B2->Y | !A1&A2&!B1 | rise_transition | 26 | 0.1678 | 0.500 | 0.0100 | 0.0231 |
| sky130_fd_sc_hd__o22ai_1 | B2->Y | !A1&A2&!B1 | fall_transition | 17 | 0.0780 | 111.704 | 0.0878 | 0.1225 |
| sky130_fd_sc_hd__o22ai_1 | B2->Y | A1&!A2&!B1 | rise_transition | 31 | 0.1630 | 0.500 | 0.0100 | 0.0231 |
| sky130_fd_sc_hd__o22ai_1 | B2->Y | A1&!A2&!B1 | fall_transition | 22 | 0.2291 | 1.232 | 0.0100 | 0.0231 |
| sky130_fd_sc_hd__o22ai_1 | B2->Y | A1&A2&!B1 | rise_transition | 32 | 0.1854 | 0.500 | 0.0100 | 0.0231 |
| sky130_fd_sc_hd__o22ai_1 | B2->Y | A1&A2&!B1 | fall_transition | 13 | 0.0390 | 111.704 | 0.0231 | 0.0381 |
| sky130_fd_sc_hd__ebufn_2 | A->Z | - | rise_transition | 7 | 0.0400 | 190.500 | 0.2024 | 0.2823 |
| sky130_fd_sc_hd__ebufn_2 | A->Z | - | fall_transition | 6 | 0.0310 | 190.500 | 0.1225 | 0.2024 |
| sky130_fd_sc_hd__ebufn_2 | TE_B->Z | - (three_state_enable) | rise_transition | 12 | 0.0510 | 72.690 | 0.0878 | 0.1225 |
| sky130_fd_sc_hd__ebufn_2 | TE_B->Z | - (three_state_enable) | fall_transition | 11 | 0.0260 | 190.500 | 0.0531 | 0.0878 |
| sky130_fd_sc_hd__ebufn_2 | TE_B->Z | - (three_state_disable) | rise_transition | 6 | 0.2305 | 12.494 | 0.1225 | 0.2024 |
| sky130_fd_sc_hd__ebufn_2 | TE_B->Z | - (three_state_disable) | fall_transition | 4 | 0.0420 | 72.690 | 0.0100 | 0.0231 |
| sky130_fd_sc_hd__dfrtp_1 | CLK->Q | - | rise_transition | 17 | 0.1090 | 87.639 | 0.6507 | 1.5000 |
| sky130_fd_sc_hd__dfrtp_1 | CLK->Q | - | fall_transition | 26 | 0.1060 | 246.287 | 0.6507 | 1.5000 |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B->Q | - | fall_transition | 29 | 0.1940 | 31.185 | 0.0878 | 0.1225 |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B->Q | !CLK&!D | fall_transition | 25 | 0.0436 | 0.500 | 0.0531 | 0.0878 |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B->Q | !CLK&D | fall_transition | 21 | 0.0460 | 246.287 | 0.2024 | 0.2823 |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B->Q | CLK&!D | fall_transition | 23 | 0.1940 | 31.185 | 0.0878 | 0.1225 |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B->Q | CLK&D | fall_transition | 22 | 0.2010 | 31.185 | 0.0878 | 0.1225 |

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

Along the ramp axis, Pinor's rise_transition and fall_transition tables hold 1666 falling entries in 88 of their 89 tables.

| cell | arc | state | table | falls | largest fall (ps) | load (fF) | ramp (ns) | next ramp (ns) |
|---|---|---|---|---:|---:|---:|---:|---:|
| sky130_fd_sc_hd__inv_1 | A->Y | - | rise_transition | 22 | 0.0320 | 28.229 | 0.6300 | 1.2024 |
| sky130_fd_sc_hd__inv_1 | A->Y | - | fall_transition | 11 | 0.0520 | 144.743 | 0.0100 | 0.0282 |
| sky130_fd_sc_hd__buf_1 | A->X | - | rise_transition | 12 | 0.0320 | 20.338 | 0.1515 | 0.2236 |
| sky130_fd_sc_hd__buf_1 | A->X | - | fall_transition | 10 | 0.0300 | 129.710 | 0.0538 | 0.0794 |
| sky130_fd_sc_hd__nand2_1 | A->Y | - | rise_transition | 27 | 0.0290 | 25.452 | 0.2236 | 0.4268 |
| sky130_fd_sc_hd__nand2_1 | A->Y | - | fall_transition | 22 | 0.0560 | 67.984 | 0.0282 | 0.0538 |
| sky130_fd_sc_hd__nand2_1 | B->Y | - | rise_transition | 21 | 0.0400 | 25.452 | 0.0282 | 0.0538 |
| sky130_fd_sc_hd__nand2_1 | B->Y | - | fall_transition | 13 | 0.0730 | 67.984 | 0.0794 | 0.1515 |
| sky130_fd_sc_hd__nand3_2 | A->Y | - | rise_transition | 28 | 0.0440 | 35.978 | 0.2236 | 0.4268 |
| sky130_fd_sc_hd__nand3_2 | A->Y | - | fall_transition | 24 | 0.3167 | 1.456 | 0.0282 | 0.0538 |
| sky130_fd_sc_hd__nand3_2 | B->Y | - | rise_transition | 27 | 0.0390 | 35.978 | 0.1515 | 0.2236 |
| sky130_fd_sc_hd__nand3_2 | B->Y | - | fall_transition | 15 | 0.0400 | 104.785 | 0.0282 | 0.0538 |
| sky130_fd_sc_hd__nand3_2 | C->Y | - | rise_transition | 26 | 0.1090 | 4.241 | 0.2236 | 0.3252 |
| sky130_fd_sc_hd__nand3_2 | C->Y | - | fall_transition | 15 | 0.0460 | 70.381 | 0.0100 | 0.0282 |
| sky130_fd_sc_hd__a21oi_4 | A1->Y | - | rise_transition | 15 | 0.0340 | 28.025 | 0.0538 | 0.0794 |
| sky130_fd_sc_hd__a21oi_4 | A1->Y | - | fall_transition | 15 | 0.3395 | 3.743 | 0.0282 | 0.0538 |
| sky130_fd_sc_hd__a21oi_4 | A2->Y | - | rise_transition | 18 | 0.0200 | 0.500 | 0.0794 | 0.1515 |
| sky130_fd_sc_hd__a21oi_4 | A2->Y | - | fall_transition | 15 | 0.1659 | 3.743 | 0.0282 | 0.0538 |
| sky130_fd_sc_hd__a21oi_4 | B1->Y | - | rise_transition | 34 | 0.6307 | 0.500 | 0.2236 | 0.3252 |
| sky130_fd_sc_hd__a21oi_4 | B1->Y | - | fall_transition | 8 | 0.0160 | 209.818 | 0.0538 | 0.0794 |
| sky130_fd_sc_hd__a21oi_4 | B1->Y | !A1&!A2 | rise_transition | 38 | 0.3746 | 0.500 | 0.0794 | 0.1515 |
| sky130_fd_sc_hd__a21oi_4 | B1->Y | !A1&!A2 | fall_transition | 7 | 0.0050 | 209.818 | 0.1515 | 0.2236 |
| sky130_fd_sc_hd__a21oi_4 | B1->Y | !A1&A2 | rise_transition | 38 | 0.5692 | 1.368 | 0.1515 | 0.2236 |
| sky130_fd_sc_hd__a21oi_4 | B1->Y | !A1&A2 | fall_transition | 6 | 0.0120 | 209.818 | 0.0538 | 0.0794 |
| sky130_fd_sc_hd__a21oi_4 | B1->Y | A1&!A2 | rise_transition | 34 | 0.6307 | 0.500 | 0.2236 | 0.3252 |
| sky130_fd_sc_hd__a21oi_4 | B1->Y | A1&!A2 | fall_transition | 8 | 0.0160 | 209.818 | 0.0538 | 0.0794 |
| sky130_fd_sc_hd__mux2i_1 | A0->Y | - | rise_transition | 16 | 0.1560 | 1.111 | 0.2236 | 0.4268 |
| sky130_fd_sc_hd__mux2i_1 | A0->Y | - | fall_transition | 17 | 0.0640 | 12.203 | 0.0794 | 0.1515 |
| sky130_fd_sc_hd__mux2i_1 | A0->Y | !A1&!S | rise_transition | 22 | 0.1790 | 0.500 | 0.1515 | 0.2236 |
| sky130_fd_sc_hd__mux2i_1 | A0->Y | !A1&!S | fall_transition | 19 | 0.3665 | 0.500 | 0.0282 | 0.0538 |
| sky130_fd_sc_hd__mux2i_1 | A0->Y | A1&!S | rise_transition | 16 | 0.1560 | 1.111 | 0.2236 | 0.4268 |
| sky130_fd_sc_hd__mux2i_1 | A0->Y | A1&!S | fall_transition | 17 | 0.0640 | 12.203 | 0.0794 | 0.1515 |
| sky130_fd_sc_hd__mux2i_1 | A1->Y | - | rise_transition | 19 | 0.1900 | 1.111 | 0.2236 | 0.4268 |
| sky130_fd_sc_hd__mux2i_1 | A1->Y | - | fall_transition | 12 | 0.0200 | 60.282 | 0.2236 | 0.4268 |
| sky130_fd_sc_hd__mux2i_1 | A1->Y | !A0&S | rise_transition | 22 | 0.2220 | 0.500 | 0.1515 | 0.2236 |
| sky130_fd_sc_hd__mux2i_1 | A1->Y | !A0&S | fall_transition | 16 | 0.3580 | 0.500 | 0.0282 | 0.0538 |
| sky130_fd_sc_hd__mux2i_1 | A1->Y | A0&S | rise_transition | 19 | 0.1900 | 1.111 | 0.2236 | 0.4268 |
| sky130_fd_sc_hd__mux2i_1 | A1->Y | A0&S | fall_transition | 12 | 0.0200 | 60.282 | 0.2236 | 0.4268 |
| sky130_fd_sc_hd__mux2i_1 | S->Y | - | rise_transition | 17 | 0.0310 | 5.490 | 0.1515 | 0.2236 |
| sky130_fd_sc_hd__mux2i_1 | S->Y | - | fall_transition | 14 | 0.0640 | 60.282 | 0.0538 | 0.0794 |
| sky130_fd_sc_hd__mux2i_1 | S->Y | !A0&A1 | rise_transition | 19 | 0.0460 | 12.203 | 0.1515 | 0.2236 |
| sky130_fd_sc_hd__mux2i_1 | S->Y | !A0&A1 | fall_transition | 16 | 0.1257 | 0.500 | 0.0282 | 0.0538 |
| sky130_fd_sc_hd__mux2i_1 | S->Y | A0&!A1 | rise_transition | 17 | 0.0310 | 5.490 | 0.1515 | 0.2236 |
| sky130_fd_sc_hd__mux2i_1 | S->Y | A0&!A1 | fall_transition | 16 | 0.0640 | 60.282 | 0.0538 | 0.0794 |
| sky130_fd_sc_hd__o22ai_1 | A1->Y | - | rise_transition | 16 | 0.0400 | 2.561 | 0.4268 | 0.6300 |
| sky130_fd_sc_hd__o22ai_1 | A1->Y | - | fall_transition | 15 | 0.1732 | 0.500 | 0.0538 | 0.0794 |
| sky130_fd_sc_hd__o22ai_1 | A1->Y | !A2&!B1&B2 | rise_transition | 16 | 0.0400 | 13.112 | 0.4268 | 0.6300 |
| sky130_fd_sc_hd__o22ai_1 | A1->Y | !A2&!B1&B2 | fall_transition | 15 | 0.0796 | 0.500 | 0.0282 | 0.0538 |
| sky130_fd_sc_hd__o22ai_1 | A1->Y | !A2&B1&!B2 | rise_transition | 14 | 0.1000 | 13.112 | 0.0794 | 0.1515 |
| sky130_fd_sc_hd__o22ai_1 | A1->Y | !A2&B1&!B2 | fall_transition | 15 | 0.1732 | 0.500 | 0.0538 | 0.0794 |
| sky130_fd_sc_hd__o22ai_1 | A1->Y | !A2&B1&B2 | rise_transition | 19 | 0.0400 | 2.561 | 0.4268 | 0.6300 |
| sky130_fd_sc_hd__o22ai_1 | A1->Y | !A2&B1&B2 | fall_transition | 16 | 0.0826 | 0.500 | 0.0282 | 0.0538 |
| sky130_fd_sc_hd__o22ai_1 | A2->Y | - | rise_transition | 18 | 0.0520 | 5.794 | 0.0538 | 0.0794 |
| sky130_fd_sc_hd__o22ai_1 | A2->Y | - | fall_transition | 14 | 0.0900 | 0.500 | 0.0282 | 0.0538 |
| sky130_fd_sc_hd__o22ai_1 | A2->Y | !A1&!B1&B2 | rise_transition | 21 | 0.1640 | 0.500 | 0.2236 | 0.4268 |
| sky130_fd_sc_hd__o22ai_1 | A2->Y | !A1&!B1&B2 | fall_transition | 8 | 0.0820 | 67.149 | 0.4268 | 0.6300 |
| sky130_fd_sc_hd__o22ai_1 | A2->Y | !A1&B1&!B2 | rise_transition | 22 | 0.0910 | 0.500 | 0.2236 | 0.4268 |
| sky130_fd_sc_hd__o22ai_1 | A2->Y | !A1&B1&!B2 | fall_transition | 14 | 0.0900 | 0.500 | 0.0282 | 0.0538 |
| sky130_fd_sc_hd__o22ai_1 | A2->Y | !A1&B1&B2 | rise_transition | 20 | 0.0520 | 5.794 | 0.0538 | 0.0794 |
| sky130_fd_sc_hd__o22ai_1 | A2->Y | !A1&B1&B2 | fall_transition | 6 | 0.0500 | 67.149 | 0.0538 | 0.0794 |
| sky130_fd_sc_hd__o22ai_1 | B1->Y | - | rise_transition | 13 | 0.0790 | 5.794 | 0.4268 | 0.6300 |
| sky130_fd_sc_hd__o22ai_1 | B1->Y | - | fall_transition | 20 | 0.3877 | 0.500 | 0.0282 | 0.0538 |
| sky130_fd_sc_hd__o22ai_1 | B1->Y | !A1&A2&!B2 | rise_transition | 23 | 0.0430 | 13.112 | 0.0538 | 0.0794 |
| sky130_fd_sc_hd__o22ai_1 | B1->Y | !A1&A2&!B2 | fall_transition | 19 | 0.3554 | 1.131 | 0.0282 | 0.0538 |
| sky130_fd_sc_hd__o22ai_1 | B1->Y | A1&!A2&!B2 | rise_transition | 13 | 0.0790 | 5.794 | 0.4268 | 0.6300 |
| sky130_fd_sc_hd__o22ai_1 | B1->Y | A1&!A2&!B2 | fall_transition | 20 | 0.3877 | 0.500 | 0.0282 | 0.0538 |
| sky130_fd_sc_hd__o22ai_1 | B1->Y | A1&A2&!B2 | rise_transition | 21 | 0.0480 | 5.794 | 0.1515 | 0.2236 |
| sky130_fd_sc_hd__o22ai_1 | B1->Y | A1&A2&!B2 | fall_transition | 15 | 0.2032 | 0.500 | 0.0100 | 0.0282 |
| sky130_fd_sc_hd__o22ai_1 | B2->Y | - | rise_transition | 21 | 0.1790 | 0.500 | 0.1515 | 0.2236 |
| sky130_fd_sc_hd__o22ai_1 | B2->Y | - | fall_transition | 20 | 0.4471 | 0.500 | 0.0282 | 0.0538 |
| sky130_fd_sc_hd__o22ai_1 | B2->Y | !A1&A2&!B1 | rise_transition | 21 | 0.1800 | 0.500 | 0.1515 | 0.2236 |
| sky130_fd_sc_hd__o22ai_1 | B2->Y | !A1&A2&!B1 | fall_transition | 8 | 0.0660 | 67.149 | 0.0794 | 0.1154 |
| sky130_fd_sc_hd__o22ai_1 | B2->Y | A1&!A2&!B1 | rise_transition | 21 | 0.1790 | 0.500 | 0.1515 | 0.2236 |
| sky130_fd_sc_hd__o22ai_1 | B2->Y | A1&!A2&!B1 | fall_transition | 20 | 0.4471 | 0.500 | 0.0282 | 0.0538 |
| sky130_fd_sc_hd__o22ai_1 | B2->Y | A1&A2&!B1 | rise_transition | 20 | 0.1870 | 0.500 | 0.1515 | 0.2236 |
| sky130_fd_sc_hd__o22ai_1 | B2->Y | A1&A2&!B1 | fall_transition | 6 | 0.0270 | 29.673 | 0.1515 | 0.2236 |
| sky130_fd_sc_hd__ebufn_2 | A->Z | - | rise_transition | 12 | 0.0240 | 21.672 | 0.0282 | 0.0538 |
| sky130_fd_sc_hd__ebufn_2 | A->Z | - | fall_transition | 20 | 0.0230 | 50.105 | 0.1515 | 0.2236 |
| sky130_fd_sc_hd__ebufn_2 | TE_B->Z | - (three_state_enable) | rise_transition | 20 | 0.0550 | 5.641 | 0.2236 | 0.4268 |
| sky130_fd_sc_hd__ebufn_2 | TE_B->Z | - (three_state_enable) | fall_transition | 20 | 0.0710 | 120.814 | 0.0282 | 0.0538 |
| sky130_fd_sc_hd__ebufn_2 | TE_B->Z | - (three_state_disable) | rise_transition | 14 | 0.1408 | 3.049 | 0.3252 | 0.4268 |
| sky130_fd_sc_hd__dfrtp_1 | CLK->Q | - | rise_transition | 19 | 0.0390 | 27.342 | 1.2024 | 1.7748 |
| sky130_fd_sc_hd__dfrtp_1 | CLK->Q | - | fall_transition | 15 | 0.0600 | 74.352 | 1.7748 | 5.0000 |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B->Q | - | fall_transition | 43 | 0.7000 | 202.189 | 0.6300 | 1.2024 |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B->Q | !CLK&!D | fall_transition | 42 | 0.2170 | 27.342 | 0.6300 | 1.2024 |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B->Q | !CLK&D | fall_transition | 39 | 0.2160 | 27.342 | 0.6300 | 1.2024 |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B->Q | CLK&!D | fall_transition | 39 | 0.6900 | 202.189 | 0.6300 | 1.2024 |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B->Q | CLK&D | fall_transition | 38 | 0.7000 | 202.189 | 0.6300 | 1.2024 |

### hd tt

Pinor's tables hold 0 falling entries and the kit's hold 0.
2 kit tables are scalars without a load axis, so they hold no fall and are not listed: sky130_fd_sc_hd__ebufn_2 TE_B->Z - (three_state_disable) rise_transition, sky130_fd_sc_hd__ebufn_2 TE_B->Z - (three_state_disable) fall_transition.

Along the ramp axis, Pinor's rise_transition and fall_transition tables hold 1573 falling entries in 89 of their 89 tables.

| cell | arc | state | table | falls | largest fall (ps) | load (fF) | ramp (ns) | next ramp (ns) |
|---|---|---|---|---:|---:|---:|---:|---:|
| sky130_fd_sc_hd__inv_1 | A->Y | - | rise_transition | 24 | 0.0690 | 67.888 | 0.1225 | 0.2024 |
| sky130_fd_sc_hd__inv_1 | A->Y | - | fall_transition | 13 | 0.0840 | 181.284 | 0.0231 | 0.0381 |
| sky130_fd_sc_hd__buf_1 | A->X | - | rise_transition | 9 | 0.0580 | 51.462 | 0.2024 | 0.2823 |
| sky130_fd_sc_hd__buf_1 | A->X | - | fall_transition | 8 | 0.0600 | 130.015 | 0.1225 | 0.2024 |
| sky130_fd_sc_hd__nand2_1 | A->Y | - | rise_transition | 21 | 0.0360 | 63.285 | 0.0531 | 0.0878 |
| sky130_fd_sc_hd__nand2_1 | A->Y | - | fall_transition | 19 | 0.0600 | 166.636 | 0.0231 | 0.0381 |
| sky130_fd_sc_hd__nand2_1 | B->Y | - | rise_transition | 19 | 0.0370 | 43.660 | 0.0381 | 0.0531 |
| sky130_fd_sc_hd__nand2_1 | B->Y | - | fall_transition | 11 | 0.0450 | 63.285 | 0.1225 | 0.2024 |
| sky130_fd_sc_hd__nand3_2 | A->Y | - | rise_transition | 16 | 0.0610 | 175.856 | 0.0531 | 0.0878 |
| sky130_fd_sc_hd__nand3_2 | A->Y | - | fall_transition | 23 | 0.2895 | 1.418 | 0.0100 | 0.0231 |
| sky130_fd_sc_hd__nand3_2 | B->Y | - | rise_transition | 25 | 0.0570 | 175.856 | 0.4665 | 0.6507 |
| sky130_fd_sc_hd__nand3_2 | B->Y | - | fall_transition | 12 | 0.0500 | 260.020 | 0.4665 | 0.6507 |
| sky130_fd_sc_hd__nand3_2 | C->Y | - | rise_transition | 24 | 0.2324 | 0.500 | 0.0231 | 0.0381 |
| sky130_fd_sc_hd__nand3_2 | C->Y | - | fall_transition | 13 | 0.0300 | 260.020 | 0.0381 | 0.0531 |
| sky130_fd_sc_hd__a21oi_4 | A1->Y | - | rise_transition | 16 | 0.0530 | 150.906 | 0.0878 | 0.1225 |
| sky130_fd_sc_hd__a21oi_4 | A1->Y | - | fall_transition | 16 | 0.3375 | 1.381 | 0.0100 | 0.0231 |
| sky130_fd_sc_hd__a21oi_4 | A2->Y | - | rise_transition | 17 | 0.0680 | 150.906 | 0.0100 | 0.0231 |
| sky130_fd_sc_hd__a21oi_4 | A2->Y | - | fall_transition | 15 | 0.1674 | 0.500 | 0.0100 | 0.0231 |
| sky130_fd_sc_hd__a21oi_4 | B1->Y | - | rise_transition | 39 | 0.3124 | 1.381 | 0.0381 | 0.0531 |
| sky130_fd_sc_hd__a21oi_4 | B1->Y | - | fall_transition | 8 | 0.0160 | 221.568 | 0.1051 | 0.1225 |
| sky130_fd_sc_hd__a21oi_4 | B1->Y | !A1&!A2 | rise_transition | 30 | 0.1991 | 0.500 | 0.0100 | 0.0231 |
| sky130_fd_sc_hd__a21oi_4 | B1->Y | !A1&!A2 | fall_transition | 5 | 0.0170 | 221.568 | 0.0531 | 0.0878 |
| sky130_fd_sc_hd__a21oi_4 | B1->Y | !A1&A2 | rise_transition | 36 | 0.3706 | 0.500 | 0.0100 | 0.0231 |
| sky130_fd_sc_hd__a21oi_4 | B1->Y | !A1&A2 | fall_transition | 6 | 0.0170 | 150.906 | 0.0100 | 0.0231 |
| sky130_fd_sc_hd__a21oi_4 | B1->Y | A1&!A2 | rise_transition | 39 | 0.3124 | 1.381 | 0.0381 | 0.0531 |
| sky130_fd_sc_hd__a21oi_4 | B1->Y | A1&!A2 | fall_transition | 8 | 0.0160 | 221.568 | 0.1051 | 0.1225 |
| sky130_fd_sc_hd__mux2i_1 | A0->Y | - | rise_transition | 27 | 0.1966 | 0.500 | 0.0231 | 0.0381 |
| sky130_fd_sc_hd__mux2i_1 | A0->Y | - | fall_transition | 16 | 0.0259 | 5.860 | 0.0231 | 0.0381 |
| sky130_fd_sc_hd__mux2i_1 | A0->Y | !A1&!S | rise_transition | 27 | 0.1966 | 0.500 | 0.0231 | 0.0381 |
| sky130_fd_sc_hd__mux2i_1 | A0->Y | !A1&!S | fall_transition | 22 | 0.2040 | 0.500 | 0.0100 | 0.0231 |
| sky130_fd_sc_hd__mux2i_1 | A0->Y | A1&!S | rise_transition | 33 | 0.0895 | 2.580 | 0.0531 | 0.0878 |
| sky130_fd_sc_hd__mux2i_1 | A0->Y | A1&!S | fall_transition | 16 | 0.0259 | 5.860 | 0.0231 | 0.0381 |
| sky130_fd_sc_hd__mux2i_1 | A1->Y | - | rise_transition | 32 | 0.2216 | 0.500 | 0.0231 | 0.0381 |
| sky130_fd_sc_hd__mux2i_1 | A1->Y | - | fall_transition | 10 | 0.0230 | 30.234 | 0.0878 | 0.1225 |
| sky130_fd_sc_hd__mux2i_1 | A1->Y | !A0&S | rise_transition | 32 | 0.2216 | 0.500 | 0.0231 | 0.0381 |
| sky130_fd_sc_hd__mux2i_1 | A1->Y | !A0&S | fall_transition | 21 | 0.1782 | 0.500 | 0.0100 | 0.0231 |
| sky130_fd_sc_hd__mux2i_1 | A1->Y | A0&S | rise_transition | 32 | 0.1328 | 2.580 | 0.0531 | 0.0878 |
| sky130_fd_sc_hd__mux2i_1 | A1->Y | A0&S | fall_transition | 10 | 0.0230 | 30.234 | 0.0878 | 0.1225 |
| sky130_fd_sc_hd__mux2i_1 | S->Y | - | rise_transition | 2 | 0.0560 | 30.234 | 0.2024 | 0.2823 |
| sky130_fd_sc_hd__mux2i_1 | S->Y | - | fall_transition | 3 | 0.0310 | 68.674 | 0.0531 | 0.0878 |
| sky130_fd_sc_hd__mux2i_1 | S->Y | !A0&A1 | rise_transition | 2 | 0.0030 | 5.860 | 0.0231 | 0.0381 |
| sky130_fd_sc_hd__mux2i_1 | S->Y | !A0&A1 | fall_transition | 5 | 0.0669 | 0.500 | 0.0100 | 0.0231 |
| sky130_fd_sc_hd__mux2i_1 | S->Y | A0&!A1 | rise_transition | 2 | 0.0560 | 30.234 | 0.2024 | 0.2823 |
| sky130_fd_sc_hd__mux2i_1 | S->Y | A0&!A1 | fall_transition | 4 | 0.0310 | 68.674 | 0.0531 | 0.0878 |
| sky130_fd_sc_hd__o22ai_1 | A1->Y | - | rise_transition | 13 | 0.0670 | 31.904 | 0.2823 | 0.4665 |
| sky130_fd_sc_hd__o22ai_1 | A1->Y | - | fall_transition | 15 | 0.0754 | 0.500 | 0.0231 | 0.0381 |
| sky130_fd_sc_hd__o22ai_1 | A1->Y | !A2&!B1&B2 | rise_transition | 13 | 0.0400 | 73.252 | 0.0878 | 0.1225 |
| sky130_fd_sc_hd__o22ai_1 | A1->Y | !A2&!B1&B2 | fall_transition | 7 | 0.0520 | 73.252 | 0.0381 | 0.0531 |
| sky130_fd_sc_hd__o22ai_1 | A1->Y | !A2&B1&!B2 | rise_transition | 13 | 0.0670 | 31.904 | 0.2823 | 0.4665 |
| sky130_fd_sc_hd__o22ai_1 | A1->Y | !A2&B1&!B2 | fall_transition | 15 | 0.0754 | 0.500 | 0.0231 | 0.0381 |
| sky130_fd_sc_hd__o22ai_1 | A1->Y | !A2&B1&B2 | rise_transition | 16 | 0.0660 | 31.904 | 0.0531 | 0.0878 |
| sky130_fd_sc_hd__o22ai_1 | A1->Y | !A2&B1&B2 | fall_transition | 12 | 0.0447 | 0.500 | 0.0100 | 0.0231 |
| sky130_fd_sc_hd__o22ai_1 | A2->Y | - | rise_transition | 32 | 0.1260 | 1.892 | 0.0531 | 0.0878 |
| sky130_fd_sc_hd__o22ai_1 | A2->Y | - | fall_transition | 20 | 0.0490 | 73.252 | 0.2024 | 0.2823 |
| sky130_fd_sc_hd__o22ai_1 | A2->Y | !A1&!B1&B2 | rise_transition | 30 | 0.1349 | 1.892 | 0.0531 | 0.0878 |
| sky130_fd_sc_hd__o22ai_1 | A2->Y | !A1&!B1&B2 | fall_transition | 7 | 0.0630 | 73.252 | 0.0381 | 0.0531 |
| sky130_fd_sc_hd__o22ai_1 | A2->Y | !A1&B1&!B2 | rise_transition | 32 | 0.1260 | 1.892 | 0.0531 | 0.0878 |
| sky130_fd_sc_hd__o22ai_1 | A2->Y | !A1&B1&!B2 | fall_transition | 20 | 0.0490 | 73.252 | 0.2024 | 0.2823 |
| sky130_fd_sc_hd__o22ai_1 | A2->Y | !A1&B1&B2 | rise_transition | 36 | 0.1105 | 1.148 | 0.0531 | 0.0878 |
| sky130_fd_sc_hd__o22ai_1 | A2->Y | !A1&B1&B2 | fall_transition | 9 | 0.0490 | 73.252 | 0.1225 | 0.2024 |
| sky130_fd_sc_hd__o22ai_1 | B1->Y | - | rise_transition | 12 | 0.0800 | 31.904 | 0.1225 | 0.2024 |
| sky130_fd_sc_hd__o22ai_1 | B1->Y | - | fall_transition | 12 | 0.1798 | 1.148 | 0.0231 | 0.0381 |
| sky130_fd_sc_hd__o22ai_1 | B1->Y | !A1&A2&!B2 | rise_transition | 9 | 0.0460 | 31.904 | 0.1225 | 0.2024 |
| sky130_fd_sc_hd__o22ai_1 | B1->Y | !A1&A2&!B2 | fall_transition | 11 | 0.2675 | 0.500 | 0.0100 | 0.0231 |
| sky130_fd_sc_hd__o22ai_1 | B1->Y | A1&!A2&!B2 | rise_transition | 12 | 0.0800 | 31.904 | 0.1225 | 0.2024 |
| sky130_fd_sc_hd__o22ai_1 | B1->Y | A1&!A2&!B2 | fall_transition | 12 | 0.1798 | 1.148 | 0.0231 | 0.0381 |
| sky130_fd_sc_hd__o22ai_1 | B1->Y | A1&A2&!B2 | rise_transition | 10 | 0.0500 | 73.252 | 0.0231 | 0.0381 |
| sky130_fd_sc_hd__o22ai_1 | B1->Y | A1&A2&!B2 | fall_transition | 11 | 0.1508 | 1.148 | 0.0100 | 0.0231 |
| sky130_fd_sc_hd__o22ai_1 | B2->Y | - | rise_transition | 35 | 0.1966 | 1.148 | 0.0381 | 0.0531 |
| sky130_fd_sc_hd__o22ai_1 | B2->Y | - | fall_transition | 24 | 0.2229 | 0.500 | 0.0100 | 0.0231 |
| sky130_fd_sc_hd__o22ai_1 | B2->Y | !A1&A2&!B1 | rise_transition | 32 | 0.1970 | 1.148 | 0.0381 | 0.0531 |
| sky130_fd_sc_hd__o22ai_1 | B2->Y | !A1&A2&!B1 | fall_transition | 16 | 0.0480 | 73.252 | 0.0381 | 0.0531 |
| sky130_fd_sc_hd__o22ai_1 | B2->Y | A1&!A2&!B1 | rise_transition | 35 | 0.1966 | 1.148 | 0.0381 | 0.0531 |
| sky130_fd_sc_hd__o22ai_1 | B2->Y | A1&!A2&!B1 | fall_transition | 24 | 0.2229 | 0.500 | 0.0100 | 0.0231 |
| sky130_fd_sc_hd__o22ai_1 | B2->Y | A1&A2&!B1 | rise_transition | 41 | 0.2104 | 0.500 | 0.0231 | 0.0381 |
| sky130_fd_sc_hd__o22ai_1 | B2->Y | A1&A2&!B1 | fall_transition | 11 | 0.0530 | 73.252 | 0.1225 | 0.2024 |
| sky130_fd_sc_hd__ebufn_2 | A->Z | - | rise_transition | 11 | 0.0560 | 52.702 | 0.0878 | 0.1225 |
| sky130_fd_sc_hd__ebufn_2 | A->Z | - | fall_transition | 7 | 0.0120 | 128.191 | 0.0381 | 0.0531 |
| sky130_fd_sc_hd__ebufn_2 | TE_B->Z | - (three_state_enable) | rise_transition | 7 | 0.0320 | 52.702 | 0.2024 | 0.2823 |
| sky130_fd_sc_hd__ebufn_2 | TE_B->Z | - (three_state_enable) | fall_transition | 9 | 0.0160 | 128.191 | 0.0878 | 0.1225 |
| sky130_fd_sc_hd__ebufn_2 | TE_B->Z | - (three_state_disable) | rise_transition | 7 | 0.1490 | 52.702 | 0.2823 | 0.4665 |
| sky130_fd_sc_hd__ebufn_2 | TE_B->Z | - (three_state_disable) | fall_transition | 4 | 0.2837 | 3.254 | 0.0231 | 0.0381 |
| sky130_fd_sc_hd__dfrtp_1 | CLK->Q | - | rise_transition | 21 | 0.0580 | 65.882 | 0.6507 | 1.5000 |
| sky130_fd_sc_hd__dfrtp_1 | CLK->Q | - | fall_transition | 24 | 0.1210 | 174.876 | 0.6507 | 1.5000 |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B->Q | - | fall_transition | 24 | 0.9530 | 65.882 | 0.2823 | 0.4665 |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B->Q | !CLK&!D | fall_transition | 29 | 0.0347 | 17.086 | 0.1225 | 0.2024 |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B->Q | !CLK&D | fall_transition | 25 | 0.0450 | 24.820 | 0.1225 | 0.2024 |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B->Q | CLK&!D | fall_transition | 22 | 0.9530 | 65.882 | 0.2823 | 0.4665 |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B->Q | CLK&D | fall_transition | 18 | 0.9410 | 65.882 | 0.2823 | 0.4665 |

### hdll ff

Pinor's tables hold 0 falling entries and the kit's hold 0.
2 kit tables are scalars without a load axis, so they hold no fall and are not listed: sky130_fd_sc_hdll__ebufn_2 TE_B->Z (!A) (three_state_disable_rise) rise_transition, sky130_fd_sc_hdll__ebufn_2 TE_B->Z (A) (three_state_disable_fall) fall_transition.

Along the ramp axis, Pinor's rise_transition and fall_transition tables hold 1290 falling entries in 79 of their 82 tables.

| cell | arc | state | table | falls | largest fall (ps) | load (fF) | ramp (ns) | next ramp (ns) |
|---|---|---|---|---:|---:|---:|---:|---:|
| sky130_fd_sc_hdll__inv_1 | A->Y | - | rise_transition | 22 | 0.1000 | 114.207 | 0.2024 | 0.2823 |
| sky130_fd_sc_hdll__inv_1 | A->Y | - | fall_transition | 17 | 0.0787 | 165.491 | 0.0878 | 0.1225 |
| sky130_fd_sc_hdll__buf_1 | A->X | - | rise_transition | 10 | 0.0533 | 51.160 | 0.0231 | 0.0381 |
| sky130_fd_sc_hdll__buf_1 | A->X | - | fall_transition | 6 | 0.0907 | 129.099 | 0.0531 | 0.0878 |
| sky130_fd_sc_hdll__nand2_1 | A->Y | - | rise_transition | 14 | 0.0667 | 153.132 | 0.1225 | 0.2024 |
| sky130_fd_sc_hdll__nand2_1 | A->Y | - | fall_transition | 16 | 0.0600 | 58.982 | 0.0878 | 0.1225 |
| sky130_fd_sc_hdll__nand2_1 | B->Y | - | rise_transition | 18 | 0.0533 | 58.982 | 0.0231 | 0.0381 |
| sky130_fd_sc_hdll__nand2_1 | B->Y | - | fall_transition | 12 | 0.0933 | 153.132 | 0.0878 | 0.1225 |
| sky130_fd_sc_hdll__nand3_2 | A->Y | - | rise_transition | 16 | 0.0333 | 83.821 | 0.0878 | 0.1225 |
| sky130_fd_sc_hdll__nand3_2 | A->Y | - | fall_transition | 18 | 0.3503 | 0.500 | 0.0100 | 0.0231 |
| sky130_fd_sc_hdll__nand3_2 | B->Y | - | rise_transition | 15 | 0.0653 | 233.469 | 0.0381 | 0.0531 |
| sky130_fd_sc_hdll__nand3_2 | B->Y | - | fall_transition | 11 | 0.0800 | 233.469 | 0.2024 | 0.2823 |
| sky130_fd_sc_hdll__nand3_2 | C->Y | - | rise_transition | 20 | 0.2664 | 1.393 | 0.0231 | 0.0381 |
| sky130_fd_sc_hdll__nand3_2 | C->Y | - | fall_transition | 8 | 0.0800 | 233.469 | 0.0231 | 0.0381 |
| sky130_fd_sc_hdll__a21oi_4 | A1->Y | - | rise_transition | 12 | 0.0627 | 139.417 | 0.2024 | 0.2823 |
| sky130_fd_sc_hdll__a21oi_4 | A1->Y | - | fall_transition | 16 | 0.3533 | 0.500 | 0.0100 | 0.0231 |
| sky130_fd_sc_hdll__a21oi_4 | A2->Y | - | rise_transition | 10 | 0.0907 | 203.944 | 0.0381 | 0.0531 |
| sky130_fd_sc_hdll__a21oi_4 | A2->Y | - | fall_transition | 11 | 0.1721 | 0.500 | 0.0100 | 0.0231 |
| sky130_fd_sc_hdll__a21oi_4 | B1->Y | - | rise_transition | 55 | 0.3336 | 3.708 | 0.0381 | 0.0531 |
| sky130_fd_sc_hdll__a21oi_4 | B1->Y | - | fall_transition | 13 | 0.0307 | 203.944 | 0.0531 | 0.0705 |
| sky130_fd_sc_hdll__a21oi_4 | B1->Y | !A1&!A2 | rise_transition | 37 | 0.3143 | 0.500 | 0.0100 | 0.0231 |
| sky130_fd_sc_hdll__a21oi_4 | B1->Y | !A1&!A2 | fall_transition | 13 | 0.0187 | 203.944 | 0.0231 | 0.0381 |
| sky130_fd_sc_hdll__a21oi_4 | B1->Y | !A1&A2 | rise_transition | 48 | 0.5449 | 0.500 | 0.0100 | 0.0231 |
| sky130_fd_sc_hdll__a21oi_4 | B1->Y | !A1&A2 | fall_transition | 9 | 0.0120 | 203.944 | 0.0705 | 0.0878 |
| sky130_fd_sc_hdll__a21oi_4 | B1->Y | A1&!A2 | rise_transition | 55 | 0.3336 | 3.708 | 0.0381 | 0.0531 |
| sky130_fd_sc_hdll__a21oi_4 | B1->Y | A1&!A2 | fall_transition | 13 | 0.0307 | 203.944 | 0.0531 | 0.0705 |
| sky130_fd_sc_hdll__mux2i_1 | A0->Y | - | rise_transition | 15 | 0.3099 | 0.500 | 0.0231 | 0.0381 |
| sky130_fd_sc_hdll__mux2i_1 | A0->Y | - | fall_transition | 15 | 0.2880 | 1.130 | 0.0231 | 0.0381 |
| sky130_fd_sc_hdll__mux2i_1 | A0->Y | !A1&!S | rise_transition | 15 | 0.3099 | 0.500 | 0.0231 | 0.0381 |
| sky130_fd_sc_hdll__mux2i_1 | A0->Y | !A1&!S | fall_transition | 16 | 0.2880 | 1.130 | 0.0231 | 0.0381 |
| sky130_fd_sc_hdll__mux2i_1 | A0->Y | A1&!S | rise_transition | 21 | 0.2092 | 0.500 | 0.0381 | 0.0531 |
| sky130_fd_sc_hdll__mux2i_1 | A0->Y | A1&!S | fall_transition | 11 | 0.0333 | 66.615 | 0.0878 | 0.1225 |
| sky130_fd_sc_hdll__mux2i_1 | A1->Y | - | rise_transition | 19 | 0.3137 | 0.500 | 0.0231 | 0.0381 |
| sky130_fd_sc_hdll__mux2i_1 | A1->Y | - | fall_transition | 15 | 0.2664 | 1.130 | 0.0231 | 0.0381 |
| sky130_fd_sc_hdll__mux2i_1 | A1->Y | !A0&S | rise_transition | 19 | 0.3137 | 0.500 | 0.0231 | 0.0381 |
| sky130_fd_sc_hdll__mux2i_1 | A1->Y | !A0&S | fall_transition | 16 | 0.2664 | 1.130 | 0.0231 | 0.0381 |
| sky130_fd_sc_hdll__mux2i_1 | A1->Y | A0&S | rise_transition | 20 | 0.2575 | 0.500 | 0.0381 | 0.0531 |
| sky130_fd_sc_hdll__mux2i_1 | A1->Y | A0&S | fall_transition | 11 | 0.0747 | 66.615 | 0.2024 | 0.2823 |
| sky130_fd_sc_hdll__mux2i_1 | S->Y | - | fall_transition | 4 | 0.0227 | 66.615 | 0.0878 | 0.1225 |
| sky130_fd_sc_hdll__mux2i_1 | S->Y | !A0&A1 | fall_transition | 5 | 0.0372 | 0.500 | 0.0100 | 0.0231 |
| sky130_fd_sc_hdll__mux2i_1 | S->Y | A0&!A1 | fall_transition | 4 | 0.0227 | 66.615 | 0.0878 | 0.1225 |
| sky130_fd_sc_hdll__o22ai_1 | A1->Y | - | rise_transition | 12 | 0.0787 | 29.982 | 0.2024 | 0.2823 |
| sky130_fd_sc_hdll__o22ai_1 | A1->Y | - | fall_transition | 14 | 0.0632 | 0.500 | 0.0231 | 0.0381 |
| sky130_fd_sc_hdll__o22ai_1 | A1->Y | !A2&!B1&B2 | rise_transition | 8 | 0.0800 | 67.988 | 0.0231 | 0.0381 |
| sky130_fd_sc_hdll__o22ai_1 | A1->Y | !A2&!B1&B2 | fall_transition | 10 | 0.0360 | 67.988 | 0.0381 | 0.0531 |
| sky130_fd_sc_hdll__o22ai_1 | A1->Y | !A2&B1&!B2 | rise_transition | 12 | 0.0787 | 29.982 | 0.2024 | 0.2823 |
| sky130_fd_sc_hdll__o22ai_1 | A1->Y | !A2&B1&!B2 | fall_transition | 14 | 0.0632 | 0.500 | 0.0231 | 0.0381 |
| sky130_fd_sc_hdll__o22ai_1 | A1->Y | !A2&B1&B2 | rise_transition | 10 | 0.0800 | 67.988 | 0.0531 | 0.0878 |
| sky130_fd_sc_hdll__o22ai_1 | A1->Y | !A2&B1&B2 | fall_transition | 10 | 0.0496 | 0.500 | 0.0100 | 0.0231 |
| sky130_fd_sc_hdll__o22ai_1 | A2->Y | - | rise_transition | 29 | 0.1396 | 0.500 | 0.0381 | 0.0531 |
| sky130_fd_sc_hdll__o22ai_1 | A2->Y | - | fall_transition | 21 | 0.1072 | 0.500 | 0.0231 | 0.0381 |
| sky130_fd_sc_hdll__o22ai_1 | A2->Y | !A1&!B1&B2 | rise_transition | 29 | 0.1340 | 0.500 | 0.0381 | 0.0531 |
| sky130_fd_sc_hdll__o22ai_1 | A2->Y | !A1&!B1&B2 | fall_transition | 8 | 0.0680 | 67.988 | 0.0231 | 0.0381 |
| sky130_fd_sc_hdll__o22ai_1 | A2->Y | !A1&B1&!B2 | rise_transition | 29 | 0.1396 | 0.500 | 0.0381 | 0.0531 |
| sky130_fd_sc_hdll__o22ai_1 | A2->Y | !A1&B1&!B2 | fall_transition | 21 | 0.1072 | 0.500 | 0.0231 | 0.0381 |
| sky130_fd_sc_hdll__o22ai_1 | A2->Y | !A1&B1&B2 | rise_transition | 29 | 0.1116 | 2.571 | 0.0531 | 0.0878 |
| sky130_fd_sc_hdll__o22ai_1 | A2->Y | !A1&B1&B2 | fall_transition | 6 | 0.0253 | 67.988 | 0.0531 | 0.0878 |
| sky130_fd_sc_hdll__o22ai_1 | B1->Y | - | rise_transition | 9 | 0.0600 | 29.982 | 0.2024 | 0.2823 |
| sky130_fd_sc_hdll__o22ai_1 | B1->Y | - | fall_transition | 12 | 0.2873 | 0.500 | 0.0231 | 0.0381 |
| sky130_fd_sc_hdll__o22ai_1 | B1->Y | !A1&A2&!B2 | rise_transition | 7 | 0.0533 | 67.988 | 0.0381 | 0.0531 |
| sky130_fd_sc_hdll__o22ai_1 | B1->Y | !A1&A2&!B2 | fall_transition | 14 | 0.0975 | 2.571 | 0.0231 | 0.0381 |
| sky130_fd_sc_hdll__o22ai_1 | B1->Y | A1&!A2&!B2 | rise_transition | 9 | 0.0600 | 29.982 | 0.2024 | 0.2823 |
| sky130_fd_sc_hdll__o22ai_1 | B1->Y | A1&!A2&!B2 | fall_transition | 12 | 0.2873 | 0.500 | 0.0231 | 0.0381 |
| sky130_fd_sc_hdll__o22ai_1 | B1->Y | A1&A2&!B2 | rise_transition | 11 | 0.0533 | 67.988 | 0.0878 | 0.1225 |
| sky130_fd_sc_hdll__o22ai_1 | B1->Y | A1&A2&!B2 | fall_transition | 11 | 0.2657 | 0.500 | 0.0100 | 0.0231 |
| sky130_fd_sc_hdll__o22ai_1 | B2->Y | - | rise_transition | 29 | 0.3071 | 0.500 | 0.0231 | 0.0381 |
| sky130_fd_sc_hdll__o22ai_1 | B2->Y | - | fall_transition | 28 | 0.2988 | 1.134 | 0.0231 | 0.0381 |
| sky130_fd_sc_hdll__o22ai_1 | B2->Y | !A1&A2&!B1 | rise_transition | 30 | 0.3132 | 0.500 | 0.0231 | 0.0381 |
| sky130_fd_sc_hdll__o22ai_1 | B2->Y | !A1&A2&!B1 | fall_transition | 15 | 0.0985 | 0.500 | 0.0100 | 0.0231 |
| sky130_fd_sc_hdll__o22ai_1 | B2->Y | A1&!A2&!B1 | rise_transition | 29 | 0.3071 | 0.500 | 0.0231 | 0.0381 |
| sky130_fd_sc_hdll__o22ai_1 | B2->Y | A1&!A2&!B1 | fall_transition | 28 | 0.2988 | 1.134 | 0.0231 | 0.0381 |
| sky130_fd_sc_hdll__o22ai_1 | B2->Y | A1&A2&!B1 | rise_transition | 32 | 0.3156 | 0.500 | 0.0231 | 0.0381 |
| sky130_fd_sc_hdll__o22ai_1 | B2->Y | A1&A2&!B1 | fall_transition | 12 | 0.0387 | 67.988 | 0.0878 | 0.1225 |
| sky130_fd_sc_hdll__ebufn_2 | A->Z | - | rise_transition | 7 | 0.0667 | 124.556 | 0.1225 | 0.2024 |
| sky130_fd_sc_hdll__ebufn_2 | A->Z | - | fall_transition | 6 | 0.0400 | 124.556 | 0.0878 | 0.1225 |
| sky130_fd_sc_hdll__ebufn_2 | TE_B->Z | - (three_state_enable) | rise_transition | 8 | 0.0667 | 124.556 | 0.0231 | 0.0381 |
| sky130_fd_sc_hdll__ebufn_2 | TE_B->Z | - (three_state_enable) | fall_transition | 7 | 0.0131 | 6.130 | 0.0100 | 0.0231 |
| sky130_fd_sc_hdll__ebufn_2 | TE_B->Z | - (three_state_disable) | rise_transition | 8 | 0.4933 | 51.663 | 0.4665 | 0.6507 |
| sky130_fd_sc_hdll__ebufn_2 | TE_B->Z | - (three_state_disable) | fall_transition | 3 | 0.0640 | 51.663 | 0.0100 | 0.0231 |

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

Along the ramp axis, Pinor's rise_transition and fall_transition tables hold 1594 falling entries in 82 of their 82 tables.

| cell | arc | state | table | falls | largest fall (ps) | load (fF) | ramp (ns) | next ramp (ns) |
|---|---|---|---|---:|---:|---:|---:|---:|
| sky130_fd_sc_hdll__inv_1 | A->Y | - | rise_transition | 24 | 0.0747 | 23.191 | 0.2236 | 0.4268 |
| sky130_fd_sc_hdll__inv_1 | A->Y | - | fall_transition | 12 | 0.0267 | 157.938 | 0.0538 | 0.0794 |
| sky130_fd_sc_hdll__buf_1 | A->X | - | rise_transition | 10 | 0.0267 | 35.397 | 0.2236 | 0.4268 |
| sky130_fd_sc_hdll__buf_1 | A->X | - | fall_transition | 13 | 0.0240 | 35.397 | 0.2236 | 0.4268 |
| sky130_fd_sc_hdll__nand2_1 | A->Y | - | rise_transition | 28 | 0.0493 | 37.128 | 1.2024 | 1.7748 |
| sky130_fd_sc_hdll__nand2_1 | A->Y | - | fall_transition | 19 | 0.0532 | 0.500 | 0.0282 | 0.0538 |
| sky130_fd_sc_hdll__nand2_1 | B->Y | - | rise_transition | 23 | 0.0667 | 37.128 | 0.1515 | 0.2236 |
| sky130_fd_sc_hdll__nand2_1 | B->Y | - | fall_transition | 18 | 0.0493 | 53.305 | 0.3252 | 0.4268 |
| sky130_fd_sc_hdll__nand3_2 | A->Y | - | rise_transition | 25 | 0.0427 | 29.699 | 0.4268 | 0.6300 |
| sky130_fd_sc_hdll__nand3_2 | A->Y | - | fall_transition | 31 | 0.4019 | 1.388 | 0.0538 | 0.0794 |
| sky130_fd_sc_hdll__nand3_2 | B->Y | - | rise_transition | 31 | 0.0667 | 56.074 | 0.0282 | 0.0538 |
| sky130_fd_sc_hdll__nand3_2 | B->Y | - | fall_transition | 14 | 0.0667 | 155.671 | 0.0794 | 0.1515 |
| sky130_fd_sc_hdll__nand3_2 | C->Y | - | rise_transition | 28 | 0.2705 | 3.854 | 0.2236 | 0.3252 |
| sky130_fd_sc_hdll__nand3_2 | C->Y | - | fall_transition | 18 | 0.0947 | 82.449 | 0.0538 | 0.0794 |
| sky130_fd_sc_hdll__a21oi_4 | A1->Y | - | rise_transition | 12 | 0.0787 | 60.520 | 0.6300 | 1.2024 |
| sky130_fd_sc_hdll__a21oi_4 | A1->Y | - | fall_transition | 24 | 0.5025 | 1.305 | 0.0538 | 0.0794 |
| sky130_fd_sc_hdll__a21oi_4 | A2->Y | - | rise_transition | 17 | 0.1080 | 60.520 | 0.6300 | 1.2024 |
| sky130_fd_sc_hdll__a21oi_4 | A2->Y | - | fall_transition | 18 | 0.2701 | 0.500 | 0.0538 | 0.0794 |
| sky130_fd_sc_hdll__a21oi_4 | B1->Y | - | rise_transition | 32 | 0.7877 | 0.500 | 0.2236 | 0.3252 |
| sky130_fd_sc_hdll__a21oi_4 | B1->Y | - | fall_transition | 11 | 0.0093 | 109.229 | 0.1515 | 0.2236 |
| sky130_fd_sc_hdll__a21oi_4 | B1->Y | !A1&!A2 | rise_transition | 34 | 0.3969 | 0.500 | 0.0794 | 0.1515 |
| sky130_fd_sc_hdll__a21oi_4 | B1->Y | !A1&!A2 | fall_transition | 9 | 0.0053 | 157.938 | 0.0794 | 0.1515 |
| sky130_fd_sc_hdll__a21oi_4 | B1->Y | !A1&A2 | rise_transition | 33 | 0.8621 | 1.305 | 0.1515 | 0.2236 |
| sky130_fd_sc_hdll__a21oi_4 | B1->Y | !A1&A2 | fall_transition | 6 | 0.0200 | 157.938 | 0.0538 | 0.0794 |
| sky130_fd_sc_hdll__a21oi_4 | B1->Y | A1&!A2 | rise_transition | 32 | 0.7877 | 0.500 | 0.2236 | 0.3252 |
| sky130_fd_sc_hdll__a21oi_4 | B1->Y | A1&!A2 | fall_transition | 11 | 0.0093 | 109.229 | 0.1515 | 0.2236 |
| sky130_fd_sc_hdll__mux2i_1 | A0->Y | - | rise_transition | 22 | 0.2627 | 1.061 | 0.2236 | 0.4268 |
| sky130_fd_sc_hdll__mux2i_1 | A0->Y | - | fall_transition | 26 | 0.4028 | 0.500 | 0.0538 | 0.0794 |
| sky130_fd_sc_hdll__mux2i_1 | A0->Y | !A1&!S | rise_transition | 26 | 0.3120 | 2.254 | 0.2236 | 0.4268 |
| sky130_fd_sc_hdll__mux2i_1 | A0->Y | !A1&!S | fall_transition | 26 | 0.4028 | 0.500 | 0.0538 | 0.0794 |
| sky130_fd_sc_hdll__mux2i_1 | A0->Y | A1&!S | rise_transition | 24 | 0.2627 | 1.061 | 0.2236 | 0.4268 |
| sky130_fd_sc_hdll__mux2i_1 | A0->Y | A1&!S | fall_transition | 24 | 0.0587 | 45.786 | 0.1515 | 0.2236 |
| sky130_fd_sc_hdll__mux2i_1 | A1->Y | - | rise_transition | 22 | 0.3587 | 1.061 | 0.2236 | 0.4268 |
| sky130_fd_sc_hdll__mux2i_1 | A1->Y | - | fall_transition | 16 | 0.3556 | 0.500 | 0.0538 | 0.0794 |
| sky130_fd_sc_hdll__mux2i_1 | A1->Y | !A0&S | rise_transition | 22 | 0.4333 | 2.254 | 0.2236 | 0.4268 |
| sky130_fd_sc_hdll__mux2i_1 | A1->Y | !A0&S | fall_transition | 23 | 0.3556 | 0.500 | 0.0538 | 0.0794 |
| sky130_fd_sc_hdll__mux2i_1 | A1->Y | A0&S | rise_transition | 24 | 0.3587 | 1.061 | 0.2236 | 0.4268 |
| sky130_fd_sc_hdll__mux2i_1 | A1->Y | A0&S | fall_transition | 13 | 0.0400 | 45.786 | 0.1515 | 0.2236 |
| sky130_fd_sc_hdll__mux2i_1 | S->Y | - | rise_transition | 13 | 0.0400 | 21.566 | 0.1515 | 0.2236 |
| sky130_fd_sc_hdll__mux2i_1 | S->Y | - | fall_transition | 9 | 0.0760 | 45.786 | 0.0538 | 0.0794 |
| sky130_fd_sc_hdll__mux2i_1 | S->Y | !A0&A1 | rise_transition | 12 | 0.0667 | 21.566 | 0.2236 | 0.4268 |
| sky130_fd_sc_hdll__mux2i_1 | S->Y | !A0&A1 | fall_transition | 19 | 0.1259 | 0.500 | 0.0538 | 0.0794 |
| sky130_fd_sc_hdll__mux2i_1 | S->Y | A0&!A1 | rise_transition | 13 | 0.0400 | 21.566 | 0.1515 | 0.2236 |
| sky130_fd_sc_hdll__mux2i_1 | S->Y | A0&!A1 | fall_transition | 10 | 0.0760 | 45.786 | 0.0538 | 0.0794 |
| sky130_fd_sc_hdll__o22ai_1 | A1->Y | - | rise_transition | 17 | 0.2013 | 10.494 | 0.0282 | 0.0538 |
| sky130_fd_sc_hdll__o22ai_1 | A1->Y | - | fall_transition | 19 | 0.3075 | 1.070 | 0.0794 | 0.1515 |
| sky130_fd_sc_hdll__o22ai_1 | A1->Y | !A2&!B1&B2 | rise_transition | 22 | 0.0560 | 10.494 | 0.6300 | 1.2024 |
| sky130_fd_sc_hdll__o22ai_1 | A1->Y | !A2&!B1&B2 | fall_transition | 18 | 0.0729 | 0.500 | 0.0538 | 0.0794 |
| sky130_fd_sc_hdll__o22ai_1 | A1->Y | !A2&B1&!B2 | rise_transition | 17 | 0.2013 | 10.494 | 0.0282 | 0.0538 |
| sky130_fd_sc_hdll__o22ai_1 | A1->Y | !A2&B1&!B2 | fall_transition | 19 | 0.3075 | 1.070 | 0.0794 | 0.1515 |
| sky130_fd_sc_hdll__o22ai_1 | A1->Y | !A2&B1&B2 | rise_transition | 21 | 0.0800 | 10.494 | 0.2236 | 0.4268 |
| sky130_fd_sc_hdll__o22ai_1 | A1->Y | !A2&B1&B2 | fall_transition | 20 | 0.1153 | 4.903 | 0.0794 | 0.1515 |
| sky130_fd_sc_hdll__o22ai_1 | A2->Y | - | rise_transition | 27 | 0.2693 | 0.500 | 0.2236 | 0.4268 |
| sky130_fd_sc_hdll__o22ai_1 | A2->Y | - | fall_transition | 20 | 0.1592 | 2.291 | 0.0794 | 0.1515 |
| sky130_fd_sc_hdll__o22ai_1 | A2->Y | !A1&!B1&B2 | rise_transition | 24 | 0.2933 | 0.500 | 0.2236 | 0.4268 |
| sky130_fd_sc_hdll__o22ai_1 | A2->Y | !A1&!B1&B2 | fall_transition | 8 | 0.0400 | 22.461 | 0.0538 | 0.0794 |
| sky130_fd_sc_hdll__o22ai_1 | A2->Y | !A1&B1&!B2 | rise_transition | 27 | 0.2693 | 0.500 | 0.2236 | 0.4268 |
| sky130_fd_sc_hdll__o22ai_1 | A2->Y | !A1&B1&!B2 | fall_transition | 20 | 0.1592 | 2.291 | 0.0794 | 0.1515 |
| sky130_fd_sc_hdll__o22ai_1 | A2->Y | !A1&B1&B2 | rise_transition | 28 | 0.1093 | 4.903 | 0.6300 | 0.9162 |
| sky130_fd_sc_hdll__o22ai_1 | A2->Y | !A1&B1&B2 | fall_transition | 10 | 0.0600 | 48.075 | 0.0538 | 0.0794 |
| sky130_fd_sc_hdll__o22ai_1 | B1->Y | - | rise_transition | 12 | 0.1840 | 10.494 | 0.0794 | 0.1515 |
| sky130_fd_sc_hdll__o22ai_1 | B1->Y | - | fall_transition | 18 | 0.5932 | 2.291 | 0.0794 | 0.1515 |
| sky130_fd_sc_hdll__o22ai_1 | B1->Y | !A1&A2&!B2 | rise_transition | 18 | 0.0533 | 10.494 | 0.2236 | 0.4268 |
| sky130_fd_sc_hdll__o22ai_1 | B1->Y | !A1&A2&!B2 | fall_transition | 20 | 0.4904 | 0.500 | 0.0538 | 0.0794 |
| sky130_fd_sc_hdll__o22ai_1 | B1->Y | A1&!A2&!B2 | rise_transition | 12 | 0.1840 | 10.494 | 0.0794 | 0.1515 |
| sky130_fd_sc_hdll__o22ai_1 | B1->Y | A1&!A2&!B2 | fall_transition | 18 | 0.5932 | 2.291 | 0.0794 | 0.1515 |
| sky130_fd_sc_hdll__o22ai_1 | B1->Y | A1&A2&!B2 | rise_transition | 12 | 0.0427 | 10.494 | 0.2236 | 0.4268 |
| sky130_fd_sc_hdll__o22ai_1 | B1->Y | A1&A2&!B2 | fall_transition | 20 | 0.2825 | 0.500 | 0.0282 | 0.0538 |
| sky130_fd_sc_hdll__o22ai_1 | B2->Y | - | rise_transition | 26 | 0.4653 | 1.070 | 0.2236 | 0.3252 |
| sky130_fd_sc_hdll__o22ai_1 | B2->Y | - | fall_transition | 21 | 0.4523 | 0.500 | 0.0538 | 0.0794 |
| sky130_fd_sc_hdll__o22ai_1 | B2->Y | !A1&A2&!B1 | rise_transition | 29 | 0.3987 | 1.070 | 0.2236 | 0.3252 |
| sky130_fd_sc_hdll__o22ai_1 | B2->Y | !A1&A2&!B1 | fall_transition | 16 | 0.1196 | 0.500 | 0.0282 | 0.0538 |
| sky130_fd_sc_hdll__o22ai_1 | B2->Y | A1&!A2&!B1 | rise_transition | 26 | 0.4653 | 1.070 | 0.2236 | 0.3252 |
| sky130_fd_sc_hdll__o22ai_1 | B2->Y | A1&!A2&!B1 | fall_transition | 21 | 0.4523 | 0.500 | 0.0538 | 0.0794 |
| sky130_fd_sc_hdll__o22ai_1 | B2->Y | A1&A2&!B1 | rise_transition | 26 | 0.3787 | 1.070 | 0.2236 | 0.3252 |
| sky130_fd_sc_hdll__o22ai_1 | B2->Y | A1&A2&!B1 | fall_transition | 16 | 0.0467 | 48.075 | 0.3252 | 0.4268 |
| sky130_fd_sc_hdll__ebufn_2 | A->Z | - | rise_transition | 19 | 0.0667 | 41.176 | 0.0282 | 0.0538 |
| sky130_fd_sc_hdll__ebufn_2 | A->Z | - | fall_transition | 21 | 0.0533 | 94.316 | 0.0282 | 0.0538 |
| sky130_fd_sc_hdll__ebufn_2 | TE_B->Z | - (three_state_enable) | rise_transition | 17 | 0.0867 | 5.592 | 0.2236 | 0.4268 |
| sky130_fd_sc_hdll__ebufn_2 | TE_B->Z | - (three_state_enable) | fall_transition | 17 | 0.0640 | 94.316 | 0.0282 | 0.0538 |
| sky130_fd_sc_hdll__ebufn_2 | TE_B->Z | - (three_state_disable) | rise_transition | 13 | 0.3136 | 3.944 | 0.4268 | 0.6300 |
| sky130_fd_sc_hdll__ebufn_2 | TE_B->Z | - (three_state_disable) | fall_transition | 2 | 0.6347 | 3.253 | 0.0100 | 0.0282 |

At each kit fall, Pinor's table of the same cell, arc, state and kind holds these values.

| cell | arc | state | table | ramp (ns) | load (fF) | next load (fF) | kit fall (ps) | Pinor value (ps) | Pinor next value (ps) | Pinor |
|---|---|---|---|---:|---:|---:|---:|---:|---:|---|
| sky130_fd_sc_hdll__nand3_2 | A->Y | (B&C) | rise_transition | 5.0000 | 0.500 | 1.388 | 2.75 | 524.12 | 558.91 | rises 34.78 ps |

### hdll tt

Pinor's tables hold 0 falling entries and the kit's hold 0.
2 kit tables are scalars without a load axis, so they hold no fall and are not listed: sky130_fd_sc_hdll__ebufn_2 TE_B->Z (!A) (three_state_disable_rise) rise_transition, sky130_fd_sc_hdll__ebufn_2 TE_B->Z (A) (three_state_disable_fall) fall_transition.

Along the ramp axis, Pinor's rise_transition and fall_transition tables hold 1216 falling entries in 82 of their 82 tables.

| cell | arc | state | table | falls | largest fall (ps) | load (fF) | ramp (ns) | next ramp (ns) |
|---|---|---|---|---:|---:|---:|---:|---:|
| sky130_fd_sc_hdll__inv_1 | A->Y | - | rise_transition | 25 | 0.0627 | 87.845 | 0.0878 | 0.1225 |
| sky130_fd_sc_hdll__inv_1 | A->Y | - | fall_transition | 12 | 0.0160 | 87.845 | 0.0531 | 0.0878 |
| sky130_fd_sc_hdll__buf_1 | A->X | - | rise_transition | 12 | 0.0533 | 88.587 | 0.2823 | 0.4665 |
| sky130_fd_sc_hdll__buf_1 | A->X | - | fall_transition | 6 | 0.0480 | 88.587 | 0.2024 | 0.2823 |
| sky130_fd_sc_hdll__nand2_1 | A->Y | - | rise_transition | 18 | 0.0800 | 114.680 | 0.4665 | 0.6507 |
| sky130_fd_sc_hdll__nand2_1 | A->Y | - | fall_transition | 18 | 0.1027 | 114.680 | 0.2823 | 0.4665 |
| sky130_fd_sc_hdll__nand2_1 | B->Y | - | rise_transition | 14 | 0.0693 | 46.352 | 0.0878 | 0.1225 |
| sky130_fd_sc_hdll__nand2_1 | B->Y | - | fall_transition | 10 | 0.0613 | 114.680 | 0.2024 | 0.2823 |
| sky130_fd_sc_hdll__nand3_2 | A->Y | - | rise_transition | 24 | 0.0760 | 193.644 | 0.0878 | 0.1225 |
| sky130_fd_sc_hdll__nand3_2 | A->Y | - | fall_transition | 24 | 0.2164 | 0.500 | 0.0100 | 0.0231 |
| sky130_fd_sc_hdll__nand3_2 | B->Y | - | rise_transition | 22 | 0.0893 | 193.644 | 0.1225 | 0.2024 |
| sky130_fd_sc_hdll__nand3_2 | B->Y | - | fall_transition | 12 | 0.0667 | 193.644 | 0.2823 | 0.4665 |
| sky130_fd_sc_hdll__nand3_2 | C->Y | - | rise_transition | 20 | 0.3805 | 0.500 | 0.0381 | 0.0531 |
| sky130_fd_sc_hdll__nand3_2 | C->Y | - | fall_transition | 12 | 0.0400 | 193.644 | 0.0381 | 0.0531 |
| sky130_fd_sc_hdll__a21oi_4 | A1->Y | - | rise_transition | 8 | 0.0920 | 148.325 | 0.2024 | 0.2823 |
| sky130_fd_sc_hdll__a21oi_4 | A1->Y | - | fall_transition | 16 | 0.3559 | 1.291 | 0.0231 | 0.0381 |
| sky130_fd_sc_hdll__a21oi_4 | A2->Y | - | rise_transition | 8 | 0.1147 | 148.325 | 0.0878 | 0.1225 |
| sky130_fd_sc_hdll__a21oi_4 | A2->Y | - | fall_transition | 16 | 0.1896 | 0.500 | 0.0231 | 0.0381 |
| sky130_fd_sc_hdll__a21oi_4 | B1->Y | - | rise_transition | 39 | 0.3892 | 3.335 | 0.0531 | 0.0878 |
| sky130_fd_sc_hdll__a21oi_4 | B1->Y | - | fall_transition | 6 | 0.0160 | 148.325 | 0.0381 | 0.0531 |
| sky130_fd_sc_hdll__a21oi_4 | B1->Y | !A1&!A2 | rise_transition | 31 | 0.2251 | 1.291 | 0.0231 | 0.0381 |
| sky130_fd_sc_hdll__a21oi_4 | B1->Y | !A1&!A2 | fall_transition | 8 | 0.0107 | 102.880 | 0.0878 | 0.1225 |
| sky130_fd_sc_hdll__a21oi_4 | B1->Y | !A1&A2 | rise_transition | 34 | 0.4513 | 0.500 | 0.0231 | 0.0381 |
| sky130_fd_sc_hdll__a21oi_4 | B1->Y | !A1&A2 | fall_transition | 7 | 0.0067 | 148.325 | 0.0381 | 0.0531 |
| sky130_fd_sc_hdll__a21oi_4 | B1->Y | A1&!A2 | rise_transition | 39 | 0.3892 | 3.335 | 0.0531 | 0.0878 |
| sky130_fd_sc_hdll__a21oi_4 | B1->Y | A1&!A2 | fall_transition | 6 | 0.0160 | 148.325 | 0.0381 | 0.0531 |
| sky130_fd_sc_hdll__mux2i_1 | A0->Y | - | rise_transition | 20 | 0.2116 | 0.500 | 0.0381 | 0.0531 |
| sky130_fd_sc_hdll__mux2i_1 | A0->Y | - | fall_transition | 15 | 0.1240 | 1.060 | 0.0231 | 0.0381 |
| sky130_fd_sc_hdll__mux2i_1 | A0->Y | !A1&!S | rise_transition | 20 | 0.2116 | 0.500 | 0.0381 | 0.0531 |
| sky130_fd_sc_hdll__mux2i_1 | A0->Y | !A1&!S | fall_transition | 18 | 0.2592 | 0.500 | 0.0231 | 0.0381 |
| sky130_fd_sc_hdll__mux2i_1 | A0->Y | A1&!S | rise_transition | 23 | 0.2992 | 0.500 | 0.0531 | 0.0878 |
| sky130_fd_sc_hdll__mux2i_1 | A0->Y | A1&!S | fall_transition | 16 | 0.0587 | 45.329 | 0.2024 | 0.2823 |
| sky130_fd_sc_hdll__mux2i_1 | A1->Y | - | rise_transition | 22 | 0.2400 | 2.246 | 0.0531 | 0.0878 |
| sky130_fd_sc_hdll__mux2i_1 | A1->Y | - | fall_transition | 13 | 0.0384 | 2.246 | 0.0231 | 0.0381 |
| sky130_fd_sc_hdll__mux2i_1 | A1->Y | !A0&S | rise_transition | 22 | 0.2400 | 2.246 | 0.0531 | 0.0878 |
| sky130_fd_sc_hdll__mux2i_1 | A1->Y | !A0&S | fall_transition | 16 | 0.2271 | 0.500 | 0.0231 | 0.0381 |
| sky130_fd_sc_hdll__mux2i_1 | A1->Y | A0&S | rise_transition | 24 | 0.3836 | 0.500 | 0.0531 | 0.0878 |
| sky130_fd_sc_hdll__mux2i_1 | A1->Y | A0&S | fall_transition | 11 | 0.0373 | 45.329 | 0.2024 | 0.2823 |
| sky130_fd_sc_hdll__mux2i_1 | S->Y | - | rise_transition | 1 | 0.0013 | 45.329 | 0.2024 | 0.2823 |
| sky130_fd_sc_hdll__mux2i_1 | S->Y | - | fall_transition | 5 | 0.0120 | 45.329 | 0.0878 | 0.1225 |
| sky130_fd_sc_hdll__mux2i_1 | S->Y | !A0&A1 | rise_transition | 3 | 0.0160 | 10.090 | 0.0231 | 0.0381 |
| sky130_fd_sc_hdll__mux2i_1 | S->Y | !A0&A1 | fall_transition | 12 | 0.0895 | 0.500 | 0.0231 | 0.0381 |
| sky130_fd_sc_hdll__mux2i_1 | S->Y | A0&!A1 | rise_transition | 4 | 0.0880 | 21.386 | 1.0754 | 1.5000 |
| sky130_fd_sc_hdll__mux2i_1 | S->Y | A0&!A1 | fall_transition | 5 | 0.0120 | 45.329 | 0.0878 | 0.1225 |
| sky130_fd_sc_hdll__o22ai_1 | A1->Y | - | rise_transition | 13 | 0.1067 | 46.702 | 0.0531 | 0.0878 |
| sky130_fd_sc_hdll__o22ai_1 | A1->Y | - | fall_transition | 16 | 0.0785 | 0.500 | 0.0381 | 0.0531 |
| sky130_fd_sc_hdll__o22ai_1 | A1->Y | !A2&!B1&B2 | rise_transition | 12 | 0.0880 | 46.702 | 0.0381 | 0.0531 |
| sky130_fd_sc_hdll__o22ai_1 | A1->Y | !A2&!B1&B2 | fall_transition | 15 | 0.0533 | 46.702 | 0.2024 | 0.2823 |
| sky130_fd_sc_hdll__o22ai_1 | A1->Y | !A2&B1&!B2 | rise_transition | 13 | 0.1067 | 46.702 | 0.0531 | 0.0878 |
| sky130_fd_sc_hdll__o22ai_1 | A1->Y | !A2&B1&!B2 | fall_transition | 16 | 0.0785 | 0.500 | 0.0381 | 0.0531 |
| sky130_fd_sc_hdll__o22ai_1 | A1->Y | !A2&B1&B2 | rise_transition | 12 | 0.0720 | 46.702 | 0.1225 | 0.2024 |
| sky130_fd_sc_hdll__o22ai_1 | A1->Y | !A2&B1&B2 | fall_transition | 17 | 0.0728 | 0.500 | 0.0231 | 0.0381 |
| sky130_fd_sc_hdll__o22ai_1 | A2->Y | - | rise_transition | 19 | 0.1847 | 0.500 | 0.0531 | 0.0878 |
| sky130_fd_sc_hdll__o22ai_1 | A2->Y | - | fall_transition | 15 | 0.0687 | 1.065 | 0.0381 | 0.0531 |
| sky130_fd_sc_hdll__o22ai_1 | A2->Y | !A1&!B1&B2 | rise_transition | 22 | 0.1844 | 0.500 | 0.0531 | 0.0878 |
| sky130_fd_sc_hdll__o22ai_1 | A2->Y | !A1&!B1&B2 | fall_transition | 5 | 0.0467 | 46.702 | 0.0531 | 0.0878 |
| sky130_fd_sc_hdll__o22ai_1 | A2->Y | !A1&B1&!B2 | rise_transition | 19 | 0.1847 | 0.500 | 0.0531 | 0.0878 |
| sky130_fd_sc_hdll__o22ai_1 | A2->Y | !A1&B1&!B2 | fall_transition | 15 | 0.0687 | 1.065 | 0.0381 | 0.0531 |
| sky130_fd_sc_hdll__o22ai_1 | A2->Y | !A1&B1&B2 | rise_transition | 22 | 0.1497 | 1.065 | 0.0878 | 0.1225 |
| sky130_fd_sc_hdll__o22ai_1 | A2->Y | !A1&B1&B2 | fall_transition | 5 | 0.0400 | 46.702 | 0.0878 | 0.1225 |
| sky130_fd_sc_hdll__o22ai_1 | B1->Y | - | rise_transition | 9 | 0.0653 | 21.925 | 0.1225 | 0.2024 |
| sky130_fd_sc_hdll__o22ai_1 | B1->Y | - | fall_transition | 15 | 0.3253 | 0.500 | 0.0381 | 0.0531 |
| sky130_fd_sc_hdll__o22ai_1 | B1->Y | !A1&A2&!B2 | rise_transition | 11 | 0.0920 | 46.702 | 0.4665 | 0.6507 |
| sky130_fd_sc_hdll__o22ai_1 | B1->Y | !A1&A2&!B2 | fall_transition | 15 | 0.3245 | 0.500 | 0.0231 | 0.0381 |
| sky130_fd_sc_hdll__o22ai_1 | B1->Y | A1&!A2&!B2 | rise_transition | 9 | 0.0653 | 21.925 | 0.1225 | 0.2024 |
| sky130_fd_sc_hdll__o22ai_1 | B1->Y | A1&!A2&!B2 | fall_transition | 15 | 0.3253 | 0.500 | 0.0381 | 0.0531 |
| sky130_fd_sc_hdll__o22ai_1 | B1->Y | A1&A2&!B2 | rise_transition | 13 | 0.0560 | 46.702 | 0.1225 | 0.2024 |
| sky130_fd_sc_hdll__o22ai_1 | B1->Y | A1&A2&!B2 | fall_transition | 11 | 0.1385 | 2.269 | 0.0231 | 0.0381 |
| sky130_fd_sc_hdll__o22ai_1 | B2->Y | - | rise_transition | 21 | 0.2100 | 0.500 | 0.0381 | 0.0531 |
| sky130_fd_sc_hdll__o22ai_1 | B2->Y | - | fall_transition | 16 | 0.2807 | 0.500 | 0.0231 | 0.0381 |
| sky130_fd_sc_hdll__o22ai_1 | B2->Y | !A1&A2&!B1 | rise_transition | 23 | 0.2168 | 0.500 | 0.0381 | 0.0531 |
| sky130_fd_sc_hdll__o22ai_1 | B2->Y | !A1&A2&!B1 | fall_transition | 12 | 0.0596 | 0.500 | 0.0100 | 0.0231 |
| sky130_fd_sc_hdll__o22ai_1 | B2->Y | A1&!A2&!B1 | rise_transition | 21 | 0.2100 | 0.500 | 0.0381 | 0.0531 |
| sky130_fd_sc_hdll__o22ai_1 | B2->Y | A1&!A2&!B1 | fall_transition | 16 | 0.2807 | 0.500 | 0.0231 | 0.0381 |
| sky130_fd_sc_hdll__o22ai_1 | B2->Y | A1&A2&!B1 | rise_transition | 25 | 0.2232 | 0.500 | 0.0381 | 0.0531 |
| sky130_fd_sc_hdll__o22ai_1 | B2->Y | A1&A2&!B1 | fall_transition | 6 | 0.0480 | 46.702 | 0.0878 | 0.1225 |
| sky130_fd_sc_hdll__ebufn_2 | A->Z | - | rise_transition | 13 | 0.0960 | 88.117 | 0.4665 | 0.6507 |
| sky130_fd_sc_hdll__ebufn_2 | A->Z | - | fall_transition | 10 | 0.0387 | 88.117 | 0.1225 | 0.2024 |
| sky130_fd_sc_hdll__ebufn_2 | TE_B->Z | - (three_state_enable) | rise_transition | 7 | 0.1013 | 88.117 | 0.0231 | 0.0381 |
| sky130_fd_sc_hdll__ebufn_2 | TE_B->Z | - (three_state_enable) | fall_transition | 7 | 0.0147 | 88.117 | 0.0381 | 0.0531 |
| sky130_fd_sc_hdll__ebufn_2 | TE_B->Z | - (three_state_disable) | rise_transition | 5 | 0.3067 | 88.117 | 0.6507 | 1.0754 |
| sky130_fd_sc_hdll__ebufn_2 | TE_B->Z | - (three_state_disable) | fall_transition | 3 | 0.3579 | 3.463 | 0.0381 | 0.0531 |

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

- hdll_ss_dfrtp_1_r0_d0_0: crash retry 1: ngspice exited with exit status: 1 (); its log says: Error on line 18119 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=    7.129676858600824e-02     m=    1.000000000000000e+00 could not find a valid modelname
- hdll_ss_dfrtp_1_r0_d1_0: crash retry 1: ngspice exited with exit status: 1 (); its log says: Error on line 18119 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=    7.129676858600824e-02     m=    1.000000000000000e+00 could not find a valid modelname
- hdll_ss_dfrtp_1_r0_d2_0: crash retry 1: ngspice exited with exit status: 1 (); its log says: Error on line 18119 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=    7.129676858600824e-02     m=    1.000000000000000e+00 could not find a valid modelname
- hdll_ss_dfrtp_1_r0_d3_0: crash retry 1: ngspice exited with exit status: 1 (); its log says: Error on line 18119 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=    7.129676858600824e-02     m=    1.000000000000000e+00 could not find a valid modelname
- hdll_ss_dfrtp_1_r0_d4_0: crash retry 1: ngspice exited with exit status: 1 (); its log says: Error on line 18119 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=    7.129676858600824e-02     m=    1.000000000000000e+00 could not find a valid modelname
- hdll_ss_dfrtp_1_r0_d5_0: crash retry 1: ngspice exited with exit status: 1 (); its log says: Error on line 18119 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=    7.129676858600824e-02     m=    1.000000000000000e+00 could not find a valid modelname
- hdll_ss_o22ai_1_r0_0: 96 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_ss_o22ai_1_r0_0: 108 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_ss_o22ai_1_r0_1: 24 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_ss_o22ai_1_r0_1: 5 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ss_o22ai_1_r0_2: 1 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_ss_o22ai_1_r0_2: 11 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ss_dfrtp_1_r0_d6_0: crash retry 1: ngspice exited with exit status: 1 (); its log says: Error on line 18119 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=    7.129676858600824e-02     m=    1.000000000000000e+00 could not find a valid modelname
- hdll_ss_dfrtp_1_r0_d7_0: crash retry 1: ngspice exited with exit status: 1 (); its log says: Error on line 18119 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=    7.129676858600824e-02     m=    1.000000000000000e+00 could not find a valid modelname
- hd_ss_mux2i_1_r0_0: 52 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_ss_mux2i_1_r0_0: 47 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_ss_a21oi_4_r0_0: 9 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_ss_a21oi_4_r0_0: 9 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ss_a21oi_4_r0_1: 1 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_ss_a21oi_4_r0_1: 8 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ss_o22ai_1_r0_1: 41 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_ss_mux2i_1_r0_1: 12 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_ss_a21oi_4_r0_2: 1 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_tt_o22ai_1_r0_0: 81 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_tt_o22ai_1_r0_0: 3 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ss_o22ai_1_r0_2: 18 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ss_mux2i_1_r0_1: 22 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_ss_mux2i_1_r0_2: 6 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ss_mux2i_1_r0_2: 6 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_tt_o22ai_1_r0_1: 27 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_tt_o22ai_1_r0_0: 82 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_tt_o22ai_1_r0_0: 2 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ff_o22ai_1_r0_0: 79 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_ff_o22ai_1_r0_0: 5 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ss_ebufn_2_r0_0: 4 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_ss_ebufn_2_r0_0: 2 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ff_o22ai_1_r0_0: 77 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_ff_o22ai_1_r0_0: 7 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_tt_o22ai_1_r0_1: 26 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ff_o22ai_1_r0_1: 23 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ff_o22ai_1_r0_1: 23 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ss_ebufn_2_r0_0: 9 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_ss_ebufn_2_r0_0: 3 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_tt_dfrtp_1_r0_d0_0: 1 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ss_nand3_2_r0_0: 2 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_ss_nand3_2_r0_0: 1 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ss_nand3_2_r0_1: 2 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_tt_dfrtp_1_r0_d1_0: 5 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_tt_dfrtp_1_r0_d2_0: 1 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ss_a21oi_4_r0_0: 11 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_ss_a21oi_4_r0_0: 7 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ss_nand3_2_r0_0: 3 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_ss_nand3_2_r0_0: 1 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ss_a21oi_4_r0_1: 2 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_ss_a21oi_4_r0_1: 9 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_tt_dfrtp_1_r0_d3_0: 1 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ss_nand3_2_r0_1: 2 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_tt_dfrtp_1_r0_d0_0: crash retry 1: ngspice exited with exit status: 1 (); its log says: Error on line 770 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=    0.000000000000000e+00     m=    1.000000000000000e+00 could not find a valid modelname
- hd_ss_a21oi_4_r0_2: 2 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_tt_dfrtp_1_r0_d1_0: crash retry 1: ngspice exited with exit status: 1 (); its log says: Error on line 770 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=    0.000000000000000e+00     m=    1.000000000000000e+00 could not find a valid modelname
- hdll_tt_dfrtp_1_r0_d2_0: crash retry 1: ngspice exited with exit status: 1 (); its log says: Error on line 770 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=    0.000000000000000e+00     m=    1.000000000000000e+00 could not find a valid modelname
- hdll_tt_dfrtp_1_r0_d3_0: crash retry 1: ngspice exited with exit status: 1 (); its log says: Error on line 770 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=    0.000000000000000e+00     m=    1.000000000000000e+00 could not find a valid modelname
- hdll_tt_dfrtp_1_r0_d4_0: crash retry 1: ngspice exited with exit status: 1 (); its log says: Error on line 770 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=    0.000000000000000e+00     m=    1.000000000000000e+00 could not find a valid modelname
- hdll_tt_dfrtp_1_r0_d5_0: crash retry 1: ngspice exited with exit status: 1 (); its log says: Error on line 770 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=    0.000000000000000e+00     m=    1.000000000000000e+00 could not find a valid modelname
- hdll_tt_dfrtp_1_r0_d6_0: crash retry 1: ngspice exited with exit status: 1 (); its log says: Error on line 770 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=    0.000000000000000e+00     m=    1.000000000000000e+00 could not find a valid modelname
- hdll_tt_dfrtp_1_r0_d7_0: crash retry 1: ngspice exited with exit status: 1 (); its log says: Error on line 770 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=    0.000000000000000e+00     m=    1.000000000000000e+00 could not find a valid modelname
- hd_tt_dfrtp_1_r0_d7_0: 4 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ss_nand2_1_r0_0: 1 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_ss_nand2_1_r0_0: 3 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ss_nand2_1_r0_0: 2 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_ss_nand2_1_r0_0: 2 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_tt_mux2i_1_r0_0: 42 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_ss_nand2_1_r0_1: 2 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ss_nand2_1_r0_1: 1 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_tt_mux2i_1_r0_0: 42 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_tt_mux2i_1_r0_1: 12 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_tt_mux2i_1_r0_1: 12 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_tt_a21oi_4_r0_0: 3 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_tt_a21oi_4_r0_0: 17 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_tt_a21oi_4_r0_1: 3 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ff_dfrtp_1_r0_d1_0: 5 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ff_dfrtp_1_r0_d0_0: 1 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ff_dfrtp_1_r0_d2_0: 1 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ff_dfrtp_1_r0_d3_0: 1 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ff_dfrtp_1_r0_d0_0: crash retry 1: ngspice exited with exit status: 1 (); its log says: Error on line 12336 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=   -7.129676858600824e-02     m=    1.000000000000000e+00 could not find a valid modelname
- hdll_ff_dfrtp_1_r0_d1_0: crash retry 1: ngspice exited with exit status: 1 (); its log says: Error on line 12336 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=   -7.129676858600824e-02     m=    1.000000000000000e+00 could not find a valid modelname
- hd_tt_a21oi_4_r0_0: 2 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_tt_a21oi_4_r0_0: 16 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ff_dfrtp_1_r0_d2_0: crash retry 1: ngspice exited with exit status: 1 (); its log says: Error on line 12336 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=   -7.129676858600824e-02     m=    1.000000000000000e+00 could not find a valid modelname
- hd_tt_a21oi_4_r0_1: 2 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ff_dfrtp_1_r0_d3_0: crash retry 1: ngspice exited with exit status: 1 (); its log says: Error on line 12336 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=   -7.129676858600824e-02     m=    1.000000000000000e+00 could not find a valid modelname
- hdll_ff_dfrtp_1_r0_d4_0: crash retry 1: ngspice exited with exit status: 1 (); its log says: Error on line 12336 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=   -7.129676858600824e-02     m=    1.000000000000000e+00 could not find a valid modelname
- hdll_ff_dfrtp_1_r0_d5_0: crash retry 1: ngspice exited with exit status: 1 (); its log says: Error on line 12336 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=   -7.129676858600824e-02     m=    1.000000000000000e+00 could not find a valid modelname
- hdll_ff_dfrtp_1_r0_d7_0: crash retry 1: ngspice exited with exit status: 1 (); its log says: Error on line 12336 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=   -7.129676858600824e-02     m=    1.000000000000000e+00 could not find a valid modelname
- hdll_ff_dfrtp_1_r0_d6_0: crash retry 1: ngspice exited with exit status: 1 (); its log says: Error on line 12336 or its substitute: m.xdut.xmi42.msky130_fd_pr__nfet_01v8 xdut.db xdut.clkneg xdut.m0 0 xdut.xmi42.nshort_model xdut.xmi42.l= xdut.xmi42.  1.500000000000000e-01   w=    3.600000000000000e-01     ad=    0.000000000000000e+00     as=    0.000000000000000e+00     pd=    0.000000000000000e+00     ps=    0.000000000000000e+00     nrd=    3.888888888888890e-01     nrs=    3.888888888888890e-01     sa=    2.650000000000000e-01     sb=    2.650000000000000e-01     sd=    2.800000000000000e-01     nf=    1.000000000000000e+00     delvto=   -7.129676858600824e-02     m=    1.000000000000000e+00 could not find a valid modelname
- hd_ff_dfrtp_1_r0_d7_0: 4 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ff_mux2i_1_r0_0: 42 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_ff_mux2i_1_r0_0: 42 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_ff_a21oi_4_r0_0: 1 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_ff_a21oi_4_r0_0: 17 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ff_mux2i_1_r0_1: 12 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ff_a21oi_4_r0_1: 1 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ff_mux2i_1_r0_1: 12 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_tt_ebufn_2_r0_0: 6 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_tt_ebufn_2_r0_0: 6 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ss_inv_1_r0_0: 3 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_tt_nand3_2_r0_0: 7 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ss_inv_1_r0_0: 3 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ss_buf_1_r0_0: 7 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_tt_nand3_2_r0_0: 6 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ss_buf_1_r0_1: 2 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ss_buf_1_r0_0: 3 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_ss_buf_1_r0_1: 2 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ff_a21oi_4_r0_0: 1 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_ff_a21oi_4_r0_0: 17 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ff_ebufn_2_r0_0: 7 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ff_nand3_2_r0_0: 8 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ff_ebufn_2_r0_0: 7 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ff_a21oi_4_r0_1: 1 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_tt_nand2_1_r0_0: 4 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ff_nand3_2_r0_0: 7 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_tt_nand2_1_r0_0: 4 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_tt_inv_1_r0_0: 3 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ff_nand2_1_r0_0: 6 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ff_nand2_1_r0_0: 4 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_tt_buf_1_r0_0: 3 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_tt_inv_1_r0_0: 3 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_tt_buf_1_r0_0: 4 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ff_inv_1_r0_0: 3 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ff_buf_1_r0_0: 3 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ff_inv_1_r0_0: 3 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ff_buf_1_r0_0: 4 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ss_dfrtp_1_r1_d2_0: 4 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_ss_dfrtp_1_r1_d3_0: 4 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_ss_dfrtp_1_r1_d5_0: 4 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_ss_dfrtp_1_r1_d4_0: 4 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_ff_ebufn_2_r1_0: 9 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_tt_ebufn_2_r1_0: 10 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_ff_ebufn_2_r1_0: 12 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_tt_ebufn_2_r1_0: 11 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_ss_dfrtp_1_r2_d0_0: 4 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_ss_dfrtp_1_r2_d3_0: 4 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_ss_dfrtp_1_r2_d4_0: 4 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_ss_dfrtp_1_r2_d5_0: 4 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_ss_dfrtp_1_r2_d6_0: 4 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_ss_dfrtp_1_r2_d7_0: 4 points had not crossed their last threshold by the stop time, running them again with twice the window
