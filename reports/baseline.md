# Characterisation run baseline

Written by `pinor characterize` for run `baseline` from commit 45ce5614d944 with 6 workers. Times are ngspice wall seconds on one core, model loads included: a deck holds one cell's points for one round, and a pin pair takes its transients' own seconds and an equal share a point of the rest of each deck.
The worst unseen point of a pin pair is the one whose interpolation error is the largest share of its bound (5 % or 2 ps, whichever is larger), over every side state and the largest-of-states table.
The floor of a pin pair is the ngspice time of its final grid points alone, each replayed once at the settings of its last run in one deck a cell, less that deck's model load (timed by a deck of the cell without points), with one model load a worker shared over all points.

In all, 19957 points took 2698 ngspice seconds (0.135 s a point) and the run took 1082 s of wall time. 154 points ran again for too few maximum steps and 254 for a short window. The largest deck peaked at 91 MB.
The floor of the 34 written tables is 985 s, so they took 2.74 times their floor.

| library | corner | cell | arc | states | grid | worst unseen share of bound | worst unseen (%) | worst unseen (ps) | points | s per point | ratio to floor | peak MB | re-runs | late retries | outcome |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| hd | tt | sky130_fd_sc_hd__inv_1 | A->Y | 1 | 13x15 | 0.36 | 2.68 | 0.721 | 575 | 0.161 | 8.92 | 78 | 3 | 0 | written |
| hd | tt | sky130_fd_sc_hd__buf_1 | A->X | 1 | 12x7 | 0.36 | 1.80 | 1.619 | 251 | 0.320 | - | 78 | 3 | 0 | written |
| hd | tt | sky130_fd_sc_hd__nand2_1 | A->Y | 1 | 12x13 | 0.52 | 3.29 | 1.031 | 461 | 0.099 | 3.49 | 80 | 2 | 0 | written |
| hd | tt | sky130_fd_sc_hd__nand2_1 | B->Y | 1 | 13x12 | 0.44 | 2.19 | 23.214 | 461 | 0.100 | 3.31 | 80 | 2 | 0 | written |
| hd | tt | sky130_fd_sc_hd__nand3_2 | A->Y | 1 | 12x12 | 0.58 | 2.96 | 1.152 | 426 | 0.148 | 1.77 | 81 | 2 | 0 | written |
| hd | tt | sky130_fd_sc_hd__nand3_2 | B->Y | 1 | 12x12 | 0.45 | 2.23 | 1.249 | 426 | 0.143 | 2.59 | 81 | 2 | 0 | written |
| hd | tt | sky130_fd_sc_hd__nand3_2 | C->Y | 1 | 13x11 | 0.56 | 2.82 | 23.801 | 423 | 0.176 | 3.01 | 81 | 2 | 0 | written |
| hd | tt | sky130_fd_sc_hd__a21oi_4 | A1->Y | 1 | 12x10 | 0.46 | 2.30 | 2.043 | 356 | 0.253 | 2.05 | 82 | 3 | 0 | written |
| hd | tt | sky130_fd_sc_hd__a21oi_4 | A2->Y | 1 | 12x10 | 0.43 | 2.15 | 2.472 | 356 | 0.303 | 2.42 | 82 | 3 | 2 | written |
| hd | tt | sky130_fd_sc_hd__a21oi_4 | B1->Y | 3 | 14x12 | 0.61 | 16.24 | 1.228 | 1488 | 0.263 | 2.42 | 82 | 12 | 0 | written |
| hd | tt | sky130_fd_sc_hd__mux2i_1 | A0->Y | 2 | 12x11 | 0.69 | 3.59 | 1.370 | 782 | 0.121 | 2.58 | 83 | 4 | 14 | written |
| hd | tt | sky130_fd_sc_hd__mux2i_1 | A1->Y | 2 | 12x11 | 0.68 | 3.59 | 1.369 | 782 | 0.102 | 2.16 | 83 | 4 | 14 | written |
| hd | tt | sky130_fd_sc_hd__mux2i_1 | S->Y | 2 | 12x7 | 0.42 | 2.08 | 3.469 | 502 | 0.157 | 2.10 | 83 | 4 | 14 | written |
| hd | tt | sky130_fd_sc_hd__o22ai_1 | A1->Y | 3 | 12x7 | 0.50 | 2.50 | 14.405 | 753 | 0.104 | 2.21 | 91 | 7 | 21 | written |
| hd | tt | sky130_fd_sc_hd__o22ai_1 | A2->Y | 3 | 13x11 | 0.56 | 3.18 | 1.125 | 1269 | 0.089 | 2.30 | 91 | 8 | 21 | written |
| hd | tt | sky130_fd_sc_hd__o22ai_1 | B1->Y | 3 | 12x7 | 0.55 | 2.73 | 15.743 | 753 | 0.084 | 1.80 | 91 | 7 | 21 | written |
| hd | tt | sky130_fd_sc_hd__o22ai_1 | B2->Y | 3 | 13x12 | 0.54 | 10.68 | 1.076 | 1383 | 0.085 | 2.18 | 91 | 8 | 18 | written |
| hdll | tt | sky130_fd_sc_hdll__inv_1 | A->Y | 1 | 12x13 | 0.40 | 2.00 | 0.808 | 461 | 0.184 | 12.15 | 78 | 3 | 0 | written |
| hdll | tt | sky130_fd_sc_hdll__buf_1 | A->X | 1 | 12x7 | 0.28 | 1.38 | 1.186 | 251 | 0.293 | 3.60 | 78 | 4 | 0 | written |
| hdll | tt | sky130_fd_sc_hdll__nand2_1 | A->Y | 1 | 12x10 | 0.47 | 2.33 | 21.845 | 356 | 0.091 | 5.28 | 79 | 2 | 0 | written |
| hdll | tt | sky130_fd_sc_hdll__nand2_1 | B->Y | 1 | 12x8 | 0.57 | 2.85 | 4.732 | 286 | 0.101 | 5.03 | 79 | 2 | 0 | written |
| hdll | tt | sky130_fd_sc_hdll__nand3_2 | A->Y | 1 | 12x10 | 0.54 | 2.69 | 4.143 | 356 | 0.134 | 4.48 | 80 | 3 | 0 | written |
| hdll | tt | sky130_fd_sc_hdll__nand3_2 | B->Y | 1 | 12x9 | 0.57 | 2.85 | 22.767 | 321 | 0.123 | 3.92 | 80 | 2 | 0 | written |
| hdll | tt | sky130_fd_sc_hdll__nand3_2 | C->Y | 1 | 12x8 | 0.55 | 2.75 | 22.148 | 286 | 0.124 | 2.11 | 80 | 2 | 0 | written |
| hdll | tt | sky130_fd_sc_hdll__a21oi_4 | A1->Y | 1 | 12x7 | 0.58 | 2.90 | 12.248 | 251 | 0.108 | 3.08 | 82 | 3 | 0 | written |
| hdll | tt | sky130_fd_sc_hdll__a21oi_4 | A2->Y | 1 | 12x7 | 0.49 | 2.46 | 9.734 | 251 | 0.143 | 4.58 | 82 | 3 | 2 | written |
| hdll | tt | sky130_fd_sc_hdll__a21oi_4 | B1->Y | 3 | 12x11 | 0.53 | 2.93 | 1.063 | 1173 | 0.104 | 3.31 | 82 | 14 | 1 | written |
| hdll | tt | sky130_fd_sc_hdll__mux2i_1 | A0->Y | 2 | 12x7 | 0.44 | 2.18 | 10.368 | 502 | 0.155 | 2.84 | 83 | 4 | 14 | written |
| hdll | tt | sky130_fd_sc_hdll__mux2i_1 | A1->Y | 2 | 12x7 | 0.44 | 2.18 | 10.367 | 502 | 0.136 | 2.37 | 83 | 4 | 14 | written |
| hdll | tt | sky130_fd_sc_hdll__mux2i_1 | S->Y | 2 | 12x7 | 0.31 | 1.95 | 0.630 | 502 | 0.154 | 3.01 | 83 | 4 | 14 | written |
| hdll | tt | sky130_fd_sc_hdll__o22ai_1 | A1->Y | 3 | 12x7 | 0.37 | 1.86 | 8.381 | 753 | 0.102 | 2.69 | 91 | 6 | 22 | written |
| hdll | tt | sky130_fd_sc_hdll__o22ai_1 | A2->Y | 3 | 12x7 | 0.41 | 2.06 | 9.037 | 753 | 0.096 | 2.30 | 91 | 8 | 22 | written |
| hdll | tt | sky130_fd_sc_hdll__o22ai_1 | B1->Y | 3 | 12x7 | 0.41 | 2.05 | 9.196 | 753 | 0.080 | 2.10 | 91 | 6 | 21 | written |
| hdll | tt | sky130_fd_sc_hdll__o22ai_1 | B2->Y | 3 | 12x7 | 0.45 | 2.27 | 9.871 | 753 | 0.083 | 2.10 | 91 | 8 | 19 | written |

## Retries

- hdll_tt_inv_1_r0_0: 3 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_tt_inv_1_r0_0: 3 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_tt_nand3_2_r0_0: 7 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_tt_a21oi_4_r0_0: 3 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_tt_a21oi_4_r0_0: 17 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_tt_buf_1_r0_0: 3 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_tt_mux2i_1_r0_0: 42 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_tt_a21oi_4_r0_1: 3 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_tt_buf_1_r0_0: 4 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_tt_o22ai_1_r0_0: 84 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_tt_o22ai_1_r0_0: 2 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_tt_mux2i_1_r0_1: 12 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_tt_nand2_1_r0_0: 4 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_tt_nand2_1_r0_0: 4 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_tt_o22ai_1_r0_1: 26 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_tt_nand3_2_r0_0: 6 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_tt_mux2i_1_r0_0: 42 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_tt_mux2i_1_r0_1: 12 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_tt_o22ai_1_r0_0: 81 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_tt_o22ai_1_r0_0: 3 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_tt_o22ai_1_r0_1: 27 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_tt_a21oi_4_r0_0: 2 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_tt_a21oi_4_r0_0: 16 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_tt_a21oi_4_r0_1: 2 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
