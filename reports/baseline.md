# Characterisation run baseline

Written by `pinor characterize` for run `baseline` with 8 workers. Times are ngspice wall seconds on one core a deck, model loads included.

| library | corner | cell | arc | states | grid | worst unseen (%) | worst unseen (ps) | points | s per point | ratio to floor | peak MB | late retries | outcome |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| hd | tt | sky130_fd_sc_hd__nand3_2 | A->Y | 1 | 12x12 | 2.96 | 1.154 | 426 | 0.544 | 3.00 | 78 | 0 | written |
| hd | tt | sky130_fd_sc_hd__nand3_2 | B->Y | 1 | 12x12 | 2.23 | 1.247 | 426 | 0.546 | 4.17 | 78 | 0 | written |
| hd | tt | sky130_fd_sc_hd__nand3_2 | C->Y | 1 | 13x12 | 2.25 | 0.877 | 461 | 0.582 | 4.28 | 78 | 0 | written |
| hd | tt | sky130_fd_sc_hd__a21oi_4 | A1->Y | 1 | 12x10 | 2.31 | 2.054 | 356 | 0.983 | 4.41 | 78 | 0 | written |
| hd | tt | sky130_fd_sc_hd__a21oi_4 | A2->Y | 1 | 12x10 | 2.15 | 2.476 | 356 | 1.078 | 4.79 | 78 | 4 | written |
| hd | tt | sky130_fd_sc_hd__a21oi_4 | B1->Y | 3 | 14x12 | 16.25 | 1.230 | 1488 | 0.824 | 4.04 | 78 | 0 | written |
| hdll | tt | sky130_fd_sc_hdll__nand3_2 | A->Y | 1 | 12x10 | 2.69 | 4.146 | 356 | 0.347 | 4.87 | 78 | 0 | written |
| hdll | tt | sky130_fd_sc_hdll__nand3_2 | B->Y | 1 | 12x10 | 2.46 | 4.081 | 356 | 0.361 | 4.03 | 78 | 0 | written |
| hdll | tt | sky130_fd_sc_hdll__nand3_2 | C->Y | 1 | 12x8 | 2.76 | 22.147 | 286 | 0.363 | 4.58 | 78 | 0 | written |
| hdll | tt | sky130_fd_sc_hdll__a21oi_4 | A1->Y | 1 | 12x8 | 1.38 | 1.837 | 286 | 0.359 | 4.26 | 78 | 0 | written |
| hdll | tt | sky130_fd_sc_hdll__a21oi_4 | A2->Y | 1 | 12x7 | 2.47 | 9.750 | 251 | 0.430 | 5.47 | 78 | 6 | written |
| hdll | tt | sky130_fd_sc_hdll__a21oi_4 | B1->Y | 3 | 12x11 | 2.92 | 1.057 | 1173 | 0.308 | 4.61 | 78 | 1 | written |

## Retries

- hdll_tt_a21oi_4_A2_Y_s0_r0: 6 points had not crossed their last threshold by the stop time, running them again with twice the window
- hd_tt_a21oi_4_A2_Y_s0_r0: 4 points had not crossed their last threshold by the stop time, running them again with twice the window
- hdll_tt_a21oi_4_B1_Y_s2_r0: 1 points had not crossed their last threshold by the stop time, running them again with twice the window
