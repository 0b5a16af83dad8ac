# Characterisation run baseline

Written by `pinor characterize` for run `baseline` from commit da06a22de6dc with 8 workers. Times are ngspice wall seconds on one core a deck, model loads included.
The worst unseen point of a pin pair is the one whose interpolation error is the largest share of its bound (5 % or 2 ps, whichever is larger), over every side state and the largest-of-states table.
The floor of a pin pair is the time of one plain deck of its final grid points, times its number of side states.

In all, 6221 points took 3239 ngspice seconds (0.521 s a point) and the run took 683 s of wall time.

| library | corner | cell | arc | states | grid | worst unseen share of bound | worst unseen (%) | worst unseen (ps) | points | s per point | ratio to floor | peak MB | late retries | outcome |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| hd | tt | sky130_fd_sc_hd__nand3_2 | A->Y | 1 | 12x12 | 0.58 | 2.96 | 1.154 | 426 | 0.471 | 3.32 | 78 | 0 | written |
| hd | tt | sky130_fd_sc_hd__nand3_2 | B->Y | 1 | 12x12 | 0.45 | 2.23 | 1.247 | 426 | 0.491 | 3.60 | 78 | 0 | written |
| hd | tt | sky130_fd_sc_hd__nand3_2 | C->Y | 1 | 13x12 | 0.44 | 2.25 | 0.877 | 461 | 0.523 | 3.42 | 78 | 0 | written |
| hd | tt | sky130_fd_sc_hd__a21oi_4 | A1->Y | 1 | 12x10 | 0.46 | 2.31 | 2.054 | 356 | 0.837 | 3.50 | 78 | 0 | written |
| hd | tt | sky130_fd_sc_hd__a21oi_4 | A2->Y | 1 | 12x10 | 0.43 | 2.15 | 2.476 | 356 | 0.912 | 3.59 | 78 | 4 | written |
| hd | tt | sky130_fd_sc_hd__a21oi_4 | B1->Y | 3 | 14x12 | 0.62 | 16.25 | 1.230 | 1488 | 0.771 | 3.48 | 78 | 0 | written |
| hdll | tt | sky130_fd_sc_hdll__nand3_2 | A->Y | 1 | 12x10 | 0.54 | 2.69 | 4.146 | 356 | 0.286 | 3.62 | 78 | 0 | written |
| hdll | tt | sky130_fd_sc_hdll__nand3_2 | B->Y | 1 | 12x10 | 0.49 | 2.46 | 4.081 | 356 | 0.299 | 3.53 | 78 | 0 | written |
| hdll | tt | sky130_fd_sc_hdll__nand3_2 | C->Y | 1 | 12x8 | 0.55 | 2.76 | 22.147 | 286 | 0.329 | 3.59 | 78 | 0 | written |
| hdll | tt | sky130_fd_sc_hdll__a21oi_4 | A1->Y | 1 | 12x8 | 0.28 | 1.38 | 1.837 | 286 | 0.310 | 4.06 | 78 | 0 | written |
| hdll | tt | sky130_fd_sc_hdll__a21oi_4 | A2->Y | 1 | 12x7 | 0.49 | 2.47 | 9.750 | 251 | 0.433 | 5.23 | 78 | 6 | written |
| hdll | tt | sky130_fd_sc_hdll__a21oi_4 | B1->Y | 3 | 12x11 | 0.53 | 2.92 | 1.057 | 1173 | 0.272 | 3.31 | 78 | 1 | written |

## Retries

- hdll_tt_a21oi_4_A2_Y_s0_r0: 6 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_tt_a21oi_4_A2_Y_s0_r0: 4 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_tt_a21oi_4_B1_Y_s2_r0: 1 points had not crossed their last threshold by the stop time, running them again with twice the window
