# Characterisation run baseline

Written by `pinor characterize` for run `baseline` from commit 53ccf045d493 with 8 workers. Times are ngspice wall seconds on one core, model loads included: a deck holds one cell's points for one round, and a pin pair takes its transients' own seconds and an equal share a point of the rest of each deck.
The worst unseen point of a pin pair is the one whose interpolation error is the largest share of its bound (5 % or 2 ps, whichever is larger), over every side state and the largest-of-states table.
The floor of a pin pair is the ngspice time of its final grid points alone, each replayed once at the settings of its last run in one deck a cell, less that deck's model load (timed by a deck of the cell without points), with one model load a worker shared over all points.

In all, 9215 points took 1638 ngspice seconds (0.178 s a point) and the run took 966 s of wall time. 72 points ran again for too few maximum steps and 5 for a short window. The largest deck peaked at 83 MB.
The floor of the 20 written tables is 594 s, so they took 2.75 times their floor.

| library | corner | cell | arc | states | grid | worst unseen share of bound | worst unseen (%) | worst unseen (ps) | points | s per point | ratio to floor | peak MB | re-runs | late retries | outcome |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| hd | tt | sky130_fd_sc_hd__inv_1 | A->Y | 1 | 13x15 | 0.36 | 2.68 | 0.721 | 575 | 0.142 | 6.03 | 78 | 3 | 0 | written |
| hd | tt | sky130_fd_sc_hd__buf_1 | A->X | 1 | 12x7 | 0.36 | 1.80 | 1.619 | 251 | 0.275 | 5.50 | 78 | 3 | 0 | written |
| hd | tt | sky130_fd_sc_hd__nand2_1 | A->Y | 1 | 12x13 | 0.52 | 3.29 | 1.031 | 461 | 0.113 | 3.50 | 79 | 2 | 0 | written |
| hd | tt | sky130_fd_sc_hd__nand2_1 | B->Y | 1 | 13x12 | 0.44 | 2.19 | 23.214 | 461 | 0.114 | 3.41 | 79 | 2 | 0 | written |
| hd | tt | sky130_fd_sc_hd__nand3_2 | A->Y | 1 | 12x12 | 0.58 | 2.96 | 1.152 | 426 | 0.160 | 2.49 | 81 | 2 | 0 | written |
| hd | tt | sky130_fd_sc_hd__nand3_2 | B->Y | 1 | 12x12 | 0.45 | 2.23 | 1.249 | 426 | 0.156 | 2.21 | 81 | 2 | 0 | written |
| hd | tt | sky130_fd_sc_hd__nand3_2 | C->Y | 1 | 13x11 | 0.56 | 2.82 | 23.801 | 423 | 0.182 | 2.43 | 81 | 2 | 0 | written |
| hd | tt | sky130_fd_sc_hd__a21oi_4 | A1->Y | 1 | 12x10 | 0.46 | 2.30 | 2.043 | 356 | 0.297 | 2.12 | 83 | 3 | 0 | written |
| hd | tt | sky130_fd_sc_hd__a21oi_4 | A2->Y | 1 | 12x10 | 0.43 | 2.15 | 2.472 | 356 | 0.336 | 2.19 | 83 | 3 | 2 | written |
| hd | tt | sky130_fd_sc_hd__a21oi_4 | B1->Y | 3 | 14x12 | 0.61 | 16.24 | 1.228 | 1488 | 0.289 | 2.24 | 83 | 12 | 0 | written |
| hdll | tt | sky130_fd_sc_hdll__inv_1 | A->Y | 1 | 12x13 | 0.40 | 2.00 | 0.808 | 461 | 0.139 | 7.73 | 78 | 3 | 0 | written |
| hdll | tt | sky130_fd_sc_hdll__buf_1 | A->X | 1 | 12x7 | 0.28 | 1.38 | 1.186 | 251 | 0.289 | 7.62 | 78 | 4 | 0 | written |
| hdll | tt | sky130_fd_sc_hdll__nand2_1 | A->Y | 1 | 12x10 | 0.47 | 2.33 | 21.845 | 356 | 0.119 | 4.19 | 79 | 2 | 0 | written |
| hdll | tt | sky130_fd_sc_hdll__nand2_1 | B->Y | 1 | 12x8 | 0.57 | 2.85 | 4.732 | 286 | 0.134 | 4.23 | 79 | 2 | 0 | written |
| hdll | tt | sky130_fd_sc_hdll__nand3_2 | A->Y | 1 | 12x10 | 0.54 | 2.69 | 4.143 | 356 | 0.111 | 3.31 | 80 | 3 | 0 | written |
| hdll | tt | sky130_fd_sc_hdll__nand3_2 | B->Y | 1 | 12x9 | 0.57 | 2.85 | 22.767 | 321 | 0.110 | 3.02 | 80 | 2 | 0 | written |
| hdll | tt | sky130_fd_sc_hdll__nand3_2 | C->Y | 1 | 12x8 | 0.55 | 2.75 | 22.148 | 286 | 0.116 | 2.65 | 80 | 2 | 0 | written |
| hdll | tt | sky130_fd_sc_hdll__a21oi_4 | A1->Y | 1 | 12x7 | 0.58 | 2.90 | 12.248 | 251 | 0.103 | 2.17 | 82 | 3 | 0 | written |
| hdll | tt | sky130_fd_sc_hdll__a21oi_4 | A2->Y | 1 | 12x7 | 0.49 | 2.46 | 9.734 | 251 | 0.135 | 2.80 | 82 | 3 | 2 | written |
| hdll | tt | sky130_fd_sc_hdll__a21oi_4 | B1->Y | 3 | 12x11 | 0.53 | 2.93 | 1.063 | 1173 | 0.111 | 2.34 | 82 | 14 | 1 | written |

## Retries

- hdll_tt_inv_1_r0_0: 3 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_tt_buf_1_r0_0: 3 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_tt_buf_1_r0_0: 4 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_tt_inv_1_r0_0: 3 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_tt_nand2_1_r0_0: 4 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_tt_nand2_1_r0_0: 4 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_tt_nand3_2_r0_0: 6 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_tt_nand3_2_r0_0: 7 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_tt_a21oi_4_r0_0: 3 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_tt_a21oi_4_r0_0: 17 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hdll_tt_a21oi_4_r0_1: 3 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_tt_a21oi_4_r0_0: 2 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_tt_a21oi_4_r0_0: 16 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
- hd_tt_a21oi_4_r0_1: 2 points spanned fewer than 30 maximum steps, running them again with the step from their own output time
