# Noise probe of run baseline

Written by `pinor probe` for run `baseline` from commit ee97617907d8. It probed 1026 delay and slew tables of 126 pin pairs, replayed 4114 entries at the settings that the run store records for them and ran 12933 points in all.
An entry's base spread is its largest value less its smallest over its replay and nine variants, each changing one setting around its own: the ramp start at 1.01, 1.02, 1.05, 1.10 and 1.50 times its time step (1.00 is the replay), its time step and maximum steps halved and doubled with the ramp start kept, and reltol a decade below and above. A dip's s is the larger base spread of its two entries, d its size in the table and d_t its size with both entries run at a 0.1 ps fixed step and reltol 1e-7. A dip is noise when d is at most s, real when d and d_t both exceed s, and a matter of accuracy when d exceeds s and d_t does not.
An entry of a table without `when` that holds the largest of several states is replayed in every state, and its variants and tightened run are made in the state that gave it in the store (the last column of the dip tables). A table's runs are counted in batches of 24 points, at most 10 batches, and at most 8 of its entries run tightened. Values are in ps, ramps in ns and loads in fF.

## Summary

| library | corner | tables | load-axis dips | noise | real | accuracy | without a class | entries replayed | not reproduced |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| hd | ff | 178 | 0 | 0 | 0 | 0 | 0 | 712 | 0 |
| hd | ss | 178 | 10 | 0 | 10 | 0 | 0 | 720 | 0 |
| hd | tt | 178 | 0 | 0 | 0 | 0 | 0 | 712 | 0 |
| hdll | ff | 164 | 0 | 0 | 0 | 0 | 0 | 656 | 0 |
| hdll | ss | 164 | 6 | 0 | 6 | 0 | 0 | 658 | 0 |
| hdll | tt | 164 | 0 | 0 | 0 | 0 | 0 | 656 | 0 |

## Dips along the load axis

| library | corner | cell | arc | state | table | ramp (ns) | load (fF) | next load (fF) | value (ps) | next value (ps) | d (ps) | s (ps) | d_t (ps) | class | state run |
|---|---|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---:|
| hd | ss | a21oi_4 | B1->Y | - | fall_transition | 5.0000 | 1.368 | 3.743 | 607.0210 | 601.8840 | 5.1370 | 0.0010 | 5.1370 | real | 2 |
| hd | ss | a21oi_4 | B1->Y | - | fall_transition | 3.3874 | 1.368 | 3.743 | 424.7630 | 423.6580 | 1.1050 | 0.1260 | 1.1240 | real | 2 |
| hd | ss | a21oi_4 | B1->Y | - | fall_transition | 1.7748 | 0.500 | 1.368 | 237.7900 | 237.1610 | 0.6290 | 0.0760 | 0.6280 | real | 2 |
| hd | ss | a21oi_4 | B1->Y | A1&!A2 | fall_transition | 5.0000 | 1.368 | 3.743 | 607.0210 | 601.8840 | 5.1370 | 0.0010 | 5.1370 | real | 2 |
| hd | ss | a21oi_4 | B1->Y | A1&!A2 | fall_transition | 3.3874 | 1.368 | 3.743 | 424.7630 | 423.6580 | 1.1050 | 0.1260 | 1.1240 | real | 2 |
| hd | ss | a21oi_4 | B1->Y | A1&!A2 | fall_transition | 1.7748 | 0.500 | 1.368 | 237.7900 | 237.1610 | 0.6290 | 0.0760 | 0.6280 | real | 2 |
| hdll | ss | a21oi_4 | B1->Y | - | fall_transition | 5.0000 | 1.305 | 3.405 | 614.7027 | 612.7307 | 1.9720 | 0.0013 | 1.9707 | real | 2 |
| hdll | ss | a21oi_4 | B1->Y | A1&!A2 | fall_transition | 5.0000 | 1.305 | 3.405 | 614.7027 | 612.7307 | 1.9720 | 0.0013 | 1.9707 | real | 2 |

## Low-load, long-ramp corner

The corner of a table is its two smallest loads at its two longest ramps. Every entry there is replayed and run with the spread's variants. A row gives one cell's tables of one library and corner: the entries replayed, those whose ramp starts all gave the replay's value exactly, and the median and largest base spread.

| library | corner | cell | entries | replayed | reproduced | starts alike | median spread (ps) | largest spread (ps) | largest spread (%) |
|---|---|---|---:|---:|---:|---:|---:|---:|---:|
| hd | ff | a21oi_4 | 96 | 96 | 96 | 34 | 0.0120 | 0.2387 | 0.3833 |
| hd | ff | buf_1 | 16 | 16 | 16 | 3 | 0.0091 | 0.0547 | 0.1285 |
| hd | ff | dfrtp_1 | 56 | 56 | 56 | 51 | 0.0070 | 0.0266 | 0.0602 |
| hd | ff | ebufn_2 | 48 | 48 | 48 | 41 | 0.0072 | 0.2260 | 0.0892 |
| hd | ff | inv_1 | 16 | 16 | 16 | 5 | 0.0060 | 0.1360 | 0.1127 |
| hd | ff | mux2i_1 | 144 | 144 | 144 | 43 | 0.0120 | 0.3010 | 0.1783 |
| hd | ff | nand2_1 | 32 | 32 | 32 | 11 | 0.0100 | 0.2140 | 0.1719 |
| hd | ff | nand3_2 | 48 | 48 | 48 | 15 | 0.0110 | 0.2100 | 0.1533 |
| hd | ff | o22ai_1 | 256 | 256 | 256 | 87 | 0.0100 | 0.3120 | 0.1564 |
| hd | ss | a21oi_4 | 96 | 96 | 96 | 75 | 0.0100 | 0.3970 | 0.1627 |
| hd | ss | buf_1 | 16 | 16 | 16 | 8 | 0.0082 | 0.0782 | 0.0900 |
| hd | ss | dfrtp_1 | 56 | 56 | 56 | 50 | 0.0072 | 0.0259 | 0.0558 |
| hd | ss | ebufn_2 | 48 | 48 | 48 | 45 | 0.0100 | 0.3720 | 0.1090 |
| hd | ss | inv_1 | 16 | 16 | 16 | 11 | 0.0115 | 0.2130 | 0.0553 |
| hd | ss | mux2i_1 | 144 | 144 | 144 | 104 | 0.0090 | 1.2870 | 0.2801 |
| hd | ss | nand2_1 | 32 | 32 | 32 | 27 | 0.0190 | 0.2130 | 0.0665 |
| hd | ss | nand3_2 | 48 | 48 | 48 | 39 | 0.0250 | 0.2160 | 0.0668 |
| hd | ss | o22ai_1 | 256 | 256 | 256 | 155 | 0.0095 | 1.2870 | 0.2801 |
| hd | tt | a21oi_4 | 96 | 96 | 96 | 36 | 0.0080 | 0.3747 | 1.1388 |
| hd | tt | buf_1 | 16 | 16 | 16 | 2 | 0.0058 | 0.0461 | 0.1014 |
| hd | tt | dfrtp_1 | 56 | 56 | 56 | 41 | 0.0082 | 0.0285 | 0.1026 |
| hd | tt | ebufn_2 | 48 | 48 | 48 | 46 | 0.0102 | 0.1690 | 0.0942 |
| hd | tt | inv_1 | 16 | 16 | 16 | 8 | 0.0075 | 0.0980 | 0.0646 |
| hd | tt | mux2i_1 | 144 | 144 | 144 | 56 | 0.0129 | 0.3069 | 2.1529 |
| hd | tt | nand2_1 | 32 | 32 | 32 | 14 | 0.0220 | 0.1280 | 0.0746 |
| hd | tt | nand3_2 | 48 | 48 | 48 | 15 | 0.0095 | 0.1440 | 0.0951 |
| hd | tt | o22ai_1 | 256 | 256 | 256 | 118 | 0.0080 | 0.2320 | 0.1280 |
| hdll | ff | a21oi_4 | 96 | 96 | 96 | 20 | 0.0180 | 0.2155 | 0.1779 |
| hdll | ff | buf_1 | 16 | 16 | 16 | 6 | 0.0091 | 0.0517 | 0.1163 |
| hdll | ff | ebufn_2 | 48 | 48 | 48 | 44 | 0.0095 | 0.1693 | 0.0754 |
| hdll | ff | inv_1 | 16 | 16 | 16 | 6 | 0.0120 | 0.1787 | 0.1686 |
| hdll | ff | mux2i_1 | 144 | 144 | 144 | 49 | 0.0147 | 0.2840 | 0.1564 |
| hdll | ff | nand2_1 | 32 | 32 | 32 | 9 | 0.0122 | 0.2440 | 0.1708 |
| hdll | ff | nand3_2 | 48 | 48 | 48 | 7 | 0.0187 | 0.2880 | 0.2130 |
| hdll | ff | o22ai_1 | 256 | 256 | 256 | 83 | 0.0173 | 0.3680 | 0.1439 |
| hdll | ss | a21oi_4 | 96 | 96 | 96 | 77 | 0.0080 | 0.2613 | 0.0682 |
| hdll | ss | buf_1 | 16 | 16 | 16 | 6 | 0.0097 | 0.0731 | 0.0869 |
| hdll | ss | ebufn_2 | 48 | 48 | 48 | 46 | 0.0100 | 0.3933 | 0.1507 |
| hdll | ss | inv_1 | 16 | 16 | 16 | 12 | 0.0158 | 0.2053 | 0.0509 |
| hdll | ss | mux2i_1 | 144 | 144 | 144 | 93 | 0.0123 | 0.9160 | 0.1770 |
| hdll | ss | nand2_1 | 32 | 32 | 32 | 26 | 0.0205 | 0.2160 | 0.0514 |
| hdll | ss | nand3_2 | 48 | 48 | 48 | 37 | 0.0077 | 0.2213 | 0.0684 |
| hdll | ss | o22ai_1 | 256 | 256 | 256 | 182 | 0.0133 | 1.1933 | 0.2512 |
| hdll | tt | a21oi_4 | 96 | 96 | 96 | 21 | 0.0153 | 0.2107 | 0.1383 |
| hdll | tt | buf_1 | 16 | 16 | 16 | 4 | 0.0106 | 0.0640 | 0.1544 |
| hdll | tt | ebufn_2 | 48 | 48 | 48 | 45 | 0.0156 | 0.1120 | 0.0566 |
| hdll | tt | inv_1 | 16 | 16 | 16 | 3 | 0.0121 | 0.0840 | 0.0625 |
| hdll | tt | mux2i_1 | 144 | 144 | 144 | 31 | 0.0159 | 0.3200 | 0.1516 |
| hdll | tt | nand2_1 | 32 | 32 | 32 | 6 | 0.0107 | 0.1813 | 0.1091 |
| hdll | tt | nand3_2 | 48 | 48 | 48 | 11 | 0.0120 | 0.2093 | 0.1388 |
| hdll | tt | o22ai_1 | 256 | 256 | 256 | 92 | 0.0124 | 0.3453 | 0.1699 |

Dips inside the corner:

| library | corner | cell | arc | state | table | ramp (ns) | load (fF) | next load (fF) | value (ps) | next value (ps) | d (ps) | s (ps) | d_t (ps) | class | state run |
|---|---|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---:|
| hd | ss | a21oi_4 | B1->Y | - | fall_transition | 5.0000 | 0.500 | 1.368 | 613.4010 | 607.0210 | 6.3800 | 0.0010 | 6.3790 | real | 2 |
| hd | ss | a21oi_4 | B1->Y | - | fall_transition | 3.3874 | 0.500 | 1.368 | 428.2900 | 424.7630 | 3.5270 | 0.1800 | 3.4930 | real | 2 |
| hd | ss | a21oi_4 | B1->Y | A1&!A2 | fall_transition | 5.0000 | 0.500 | 1.368 | 613.4010 | 607.0210 | 6.3800 | 0.0010 | 6.3790 | real | 2 |
| hd | ss | a21oi_4 | B1->Y | A1&!A2 | fall_transition | 3.3874 | 0.500 | 1.368 | 428.2900 | 424.7630 | 3.5270 | 0.1800 | 3.4930 | real | 2 |
| hdll | ss | a21oi_4 | B1->Y | - | fall_transition | 5.0000 | 0.500 | 1.305 | 619.1800 | 614.7027 | 4.4773 | 0.0013 | 4.4787 | real | 2 |
| hdll | ss | a21oi_4 | B1->Y | - | fall_transition | 3.3874 | 0.500 | 1.305 | 432.7493 | 430.7960 | 1.9533 | 0.0680 | 1.9867 | real | 2 |
| hdll | ss | a21oi_4 | B1->Y | A1&!A2 | fall_transition | 5.0000 | 0.500 | 1.305 | 619.1800 | 614.7027 | 4.4773 | 0.0013 | 4.4787 | real | 2 |
| hdll | ss | a21oi_4 | B1->Y | A1&!A2 | fall_transition | 3.3874 | 0.500 | 1.305 | 432.7493 | 430.7960 | 1.9533 | 0.0680 | 1.9867 | real | 2 |

## Falls of the kit's tables

Each fall of the kit's tables of the probed pin pairs is run on Pinor's netlist at the kit's ramp and loads, which Pinor's grid holds, at the table's settings (its replay) and tightened. A kit fall that neither of Pinor's runs shows is absent from Pinor's runs; otherwise it is classed from Pinor's sizes as a dip is.

| library | corner | cell | arc | state | table | ramp (ns) | load (fF) | next load (fF) | kit (ps) | kit next (ps) | Pinor (ps) | Pinor next (ps) | tightened (ps) | tightened next (ps) | s (ps) | verdict |
|---|---|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| hdll | ss | nand3_2 | A->Y | (B&C) | rise_transition | 5.0000 | 0.500 | 1.388 | 633.38 | 630.63 | 524.1240 | 558.9053 | 524.1227 | 558.9053 | 0.0027 | absent from Pinor's runs: both rise |

## Noise figure

ESNUG 366 item 6 (the reply signed "The Librarian") gives about 0.5 % of delay and ramp variance from SPICE's numerical noise. For one table of each cell and corner (the first combinational pin pair's first state, or the first pin pair's where a cell has none), each entry of its low-load, long-ramp corner is run at the six ramp starts (1.00 to 1.50 times the time step) at each fixed step, with the time step and maximum step equal, and at the table's own rule. An entry's relative spread is the largest less the smallest value over the six starts, over their mean size, for each delay and slew of the group. A row gives the median over the corner's entries and quantities and the largest step that ngspice took. This is a measurement, not a pass mark.

| library | corner | cell | arc | step | values | median spread (%) | largest step (ps) |
|---|---|---|---|---|---:|---:|---:|
| hd | ff | a21oi_4 | A1->Y | table's own rule | 16 | 0.0006 | 3.638 |
| hd | ff | a21oi_4 | A1->Y | 1 ps fixed | 16 | 0.0006 | 1.000 |
| hd | ff | a21oi_4 | A1->Y | 5 ps fixed | 16 | 0.0165 | 5.000 |
| hd | ff | a21oi_4 | A1->Y | 10 ps fixed | 16 | 0.0431 | 10.000 |
| hd | ff | a21oi_4 | A1->Y | 20 ps fixed | 16 | 0.0707 | 20.000 |
| hd | ff | buf_1 | A->X | table's own rule | 16 | 0.0048 | 1.053 |
| hd | ff | buf_1 | A->X | 1 ps fixed | 16 | 0.0044 | 1.000 |
| hd | ff | buf_1 | A->X | 5 ps fixed | 16 | 0.0658 | 5.000 |
| hd | ff | buf_1 | A->X | 10 ps fixed | 16 | 0.0914 | 10.000 |
| hd | ff | buf_1 | A->X | 20 ps fixed | 16 | 0.0694 | 20.000 |
| hd | ff | dfrtp_1 | CLK->Q rising_edge | table's own rule | 16 | 0.0000 | 0.650 |
| hd | ff | dfrtp_1 | CLK->Q rising_edge | 1 ps fixed | 16 | 0.0000 | 1.000 |
| hd | ff | dfrtp_1 | CLK->Q rising_edge | 5 ps fixed | 16 | 0.0006 | 5.000 |
| hd | ff | dfrtp_1 | CLK->Q rising_edge | 10 ps fixed | 16 | 0.0095 | 10.000 |
| hd | ff | dfrtp_1 | CLK->Q rising_edge | 20 ps fixed | 16 | 0.0076 | 20.000 |
| hd | ff | ebufn_2 | A->Z | table's own rule | 16 | 0.0000 | 1.716 |
| hd | ff | ebufn_2 | A->Z | 1 ps fixed | 16 | 0.0000 | 1.000 |
| hd | ff | ebufn_2 | A->Z | 5 ps fixed | 16 | 0.0000 | 5.000 |
| hd | ff | ebufn_2 | A->Z | 10 ps fixed | 16 | 0.0000 | 10.000 |
| hd | ff | ebufn_2 | A->Z | 20 ps fixed | 16 | 0.0000 | 20.000 |
| hd | ff | inv_1 | A->Y | table's own rule | 16 | 0.0005 | 3.387 |
| hd | ff | inv_1 | A->Y | 1 ps fixed | 16 | 0.0005 | 1.000 |
| hd | ff | inv_1 | A->Y | 5 ps fixed | 16 | 0.0055 | 5.000 |
| hd | ff | inv_1 | A->Y | 10 ps fixed | 16 | 0.0144 | 10.000 |
| hd | ff | inv_1 | A->Y | 20 ps fixed | 16 | 0.0591 | 20.000 |
| hd | ff | mux2i_1 | A0->Y | table's own rule | 16 | 0.0005 | 5.286 |
| hd | ff | mux2i_1 | A0->Y | 1 ps fixed | 16 | 0.0005 | 1.000 |
| hd | ff | mux2i_1 | A0->Y | 5 ps fixed | 16 | 0.0098 | 5.000 |
| hd | ff | mux2i_1 | A0->Y | 10 ps fixed | 16 | 0.0173 | 10.000 |
| hd | ff | mux2i_1 | A0->Y | 20 ps fixed | 16 | 0.0889 | 20.000 |
| hd | ff | nand2_1 | A->Y | table's own rule | 16 | 0.0007 | 3.683 |
| hd | ff | nand2_1 | A->Y | 1 ps fixed | 16 | 0.0008 | 1.000 |
| hd | ff | nand2_1 | A->Y | 5 ps fixed | 16 | 0.0121 | 5.000 |
| hd | ff | nand2_1 | A->Y | 10 ps fixed | 16 | 0.0177 | 10.000 |
| hd | ff | nand2_1 | A->Y | 20 ps fixed | 16 | 0.0697 | 20.000 |
| hd | ff | nand3_2 | A->Y | table's own rule | 16 | 0.0006 | 3.675 |
| hd | ff | nand3_2 | A->Y | 1 ps fixed | 16 | 0.0003 | 1.000 |
| hd | ff | nand3_2 | A->Y | 5 ps fixed | 16 | 0.0074 | 5.000 |
| hd | ff | nand3_2 | A->Y | 10 ps fixed | 16 | 0.0330 | 10.000 |
| hd | ff | nand3_2 | A->Y | 20 ps fixed | 16 | 0.0721 | 20.000 |
| hd | ff | o22ai_1 | A1->Y | table's own rule | 16 | 0.0003 | 4.082 |
| hd | ff | o22ai_1 | A1->Y | 1 ps fixed | 16 | 0.0002 | 1.000 |
| hd | ff | o22ai_1 | A1->Y | 5 ps fixed | 16 | 0.0103 | 5.000 |
| hd | ff | o22ai_1 | A1->Y | 10 ps fixed | 16 | 0.0194 | 10.000 |
| hd | ff | o22ai_1 | A1->Y | 20 ps fixed | 16 | 0.0667 | 20.000 |
| hd | ss | a21oi_4 | A1->Y | table's own rule | 16 | 0.0000 | 6.153 |
| hd | ss | a21oi_4 | A1->Y | 1 ps fixed | 16 | 0.0000 | 1.000 |
| hd | ss | a21oi_4 | A1->Y | 5 ps fixed | 16 | 0.0013 | 5.000 |
| hd | ss | a21oi_4 | A1->Y | 10 ps fixed | 16 | 0.0028 | 10.000 |
| hd | ss | a21oi_4 | A1->Y | 20 ps fixed | 16 | 0.0135 | 20.000 |
| hd | ss | buf_1 | A->X | table's own rule | 16 | 0.0001 | 2.232 |
| hd | ss | buf_1 | A->X | 1 ps fixed | 16 | 0.0001 | 1.000 |
| hd | ss | buf_1 | A->X | 5 ps fixed | 16 | 0.0023 | 5.000 |
| hd | ss | buf_1 | A->X | 10 ps fixed | 16 | 0.0034 | 10.000 |
| hd | ss | buf_1 | A->X | 20 ps fixed | 16 | 0.0193 | 20.000 |
| hd | ss | dfrtp_1 | CLK->Q rising_edge | table's own rule | 16 | 0.0000 | 1.716 |
| hd | ss | dfrtp_1 | CLK->Q rising_edge | 1 ps fixed | 16 | 0.0000 | 1.000 |
| hd | ss | dfrtp_1 | CLK->Q rising_edge | 5 ps fixed | 16 | 0.0000 | 5.000 |
| hd | ss | dfrtp_1 | CLK->Q rising_edge | 10 ps fixed | 16 | 0.0000 | 10.000 |
| hd | ss | dfrtp_1 | CLK->Q rising_edge | 20 ps fixed | 16 | 0.0000 | 20.000 |
| hd | ss | ebufn_2 | A->Z | table's own rule | 16 | 0.0000 | 4.618 |
| hd | ss | ebufn_2 | A->Z | 1 ps fixed | 16 | 0.0000 | 1.000 |
| hd | ss | ebufn_2 | A->Z | 5 ps fixed | 16 | 0.0000 | 5.000 |
| hd | ss | ebufn_2 | A->Z | 10 ps fixed | 16 | 0.0000 | 10.000 |
| hd | ss | ebufn_2 | A->Z | 20 ps fixed | 16 | 0.0000 | 20.000 |
| hd | ss | inv_1 | A->Y | table's own rule | 16 | 0.0000 | 9.574 |
| hd | ss | inv_1 | A->Y | 1 ps fixed | 16 | 0.0000 | 1.000 |
| hd | ss | inv_1 | A->Y | 5 ps fixed | 16 | 0.0004 | 5.000 |
| hd | ss | inv_1 | A->Y | 10 ps fixed | 16 | 0.0018 | 10.000 |
| hd | ss | inv_1 | A->Y | 20 ps fixed | 16 | 0.0072 | 20.000 |
| hd | ss | mux2i_1 | A0->Y | table's own rule | 16 | 0.0000 | 12.429 |
| hd | ss | mux2i_1 | A0->Y | 1 ps fixed | 16 | 0.0000 | 1.000 |
| hd | ss | mux2i_1 | A0->Y | 5 ps fixed | 16 | 0.0004 | 5.000 |
| hd | ss | mux2i_1 | A0->Y | 10 ps fixed | 16 | 0.0012 | 10.000 |
| hd | ss | mux2i_1 | A0->Y | 20 ps fixed | 16 | 0.0061 | 20.000 |
| hd | ss | nand2_1 | A->Y | table's own rule | 16 | 0.0000 | 9.903 |
| hd | ss | nand2_1 | A->Y | 1 ps fixed | 16 | 0.0000 | 1.000 |
| hd | ss | nand2_1 | A->Y | 5 ps fixed | 16 | 0.0004 | 5.000 |
| hd | ss | nand2_1 | A->Y | 10 ps fixed | 16 | 0.0011 | 10.000 |
| hd | ss | nand2_1 | A->Y | 20 ps fixed | 16 | 0.0048 | 20.000 |
| hd | ss | nand3_2 | A->Y | table's own rule | 16 | 0.0000 | 9.590 |
| hd | ss | nand3_2 | A->Y | 1 ps fixed | 16 | 0.0000 | 1.000 |
| hd | ss | nand3_2 | A->Y | 5 ps fixed | 16 | 0.0004 | 5.000 |
| hd | ss | nand3_2 | A->Y | 10 ps fixed | 16 | 0.0014 | 10.000 |
| hd | ss | nand3_2 | A->Y | 20 ps fixed | 16 | 0.0059 | 20.000 |
| hd | ss | o22ai_1 | A1->Y | table's own rule | 16 | 0.0000 | 8.609 |
| hd | ss | o22ai_1 | A1->Y | 1 ps fixed | 16 | 0.0000 | 1.000 |
| hd | ss | o22ai_1 | A1->Y | 5 ps fixed | 16 | 0.0007 | 5.000 |
| hd | ss | o22ai_1 | A1->Y | 10 ps fixed | 16 | 0.0024 | 10.000 |
| hd | ss | o22ai_1 | A1->Y | 20 ps fixed | 16 | 0.0084 | 20.000 |
| hd | tt | a21oi_4 | A1->Y | table's own rule | 16 | 0.0002 | 3.227 |
| hd | tt | a21oi_4 | A1->Y | 1 ps fixed | 16 | 0.0000 | 1.000 |
| hd | tt | a21oi_4 | A1->Y | 5 ps fixed | 16 | 0.0148 | 5.000 |
| hd | tt | a21oi_4 | A1->Y | 10 ps fixed | 16 | 0.0105 | 10.000 |
| hd | tt | a21oi_4 | A1->Y | 20 ps fixed | 16 | 0.0381 | 20.000 |
| hd | tt | buf_1 | A->X | table's own rule | 16 | 0.0012 | 1.000 |
| hd | tt | buf_1 | A->X | 1 ps fixed | 16 | 0.0019 | 1.000 |
| hd | tt | buf_1 | A->X | 5 ps fixed | 16 | 0.0257 | 5.000 |
| hd | tt | buf_1 | A->X | 10 ps fixed | 16 | 0.0299 | 10.000 |
| hd | tt | buf_1 | A->X | 20 ps fixed | 16 | 0.0312 | 20.000 |
| hd | tt | dfrtp_1 | CLK->Q rising_edge | table's own rule | 16 | 0.0000 | 0.694 |
| hd | tt | dfrtp_1 | CLK->Q rising_edge | 1 ps fixed | 16 | 0.0000 | 1.000 |
| hd | tt | dfrtp_1 | CLK->Q rising_edge | 5 ps fixed | 16 | 0.0000 | 5.000 |
| hd | tt | dfrtp_1 | CLK->Q rising_edge | 10 ps fixed | 16 | 0.0000 | 10.000 |
| hd | tt | dfrtp_1 | CLK->Q rising_edge | 20 ps fixed | 16 | 0.0143 | 20.000 |
| hd | tt | ebufn_2 | A->Z | table's own rule | 16 | 0.0000 | 1.845 |
| hd | tt | ebufn_2 | A->Z | 1 ps fixed | 16 | 0.0000 | 1.000 |
| hd | tt | ebufn_2 | A->Z | 5 ps fixed | 16 | 0.0000 | 5.000 |
| hd | tt | ebufn_2 | A->Z | 10 ps fixed | 16 | 0.0000 | 10.000 |
| hd | tt | ebufn_2 | A->Z | 20 ps fixed | 16 | 0.0000 | 20.000 |
| hd | tt | inv_1 | A->Y | table's own rule | 16 | 0.0001 | 3.766 |
| hd | tt | inv_1 | A->Y | 1 ps fixed | 16 | 0.0003 | 1.000 |
| hd | tt | inv_1 | A->Y | 5 ps fixed | 16 | 0.0079 | 5.000 |
| hd | tt | inv_1 | A->Y | 10 ps fixed | 16 | 0.0127 | 10.000 |
| hd | tt | inv_1 | A->Y | 20 ps fixed | 16 | 0.0577 | 20.000 |
| hd | tt | mux2i_1 | A0->Y | table's own rule | 16 | 0.0004 | 5.795 |
| hd | tt | mux2i_1 | A0->Y | 1 ps fixed | 16 | 0.0005 | 1.000 |
| hd | tt | mux2i_1 | A0->Y | 5 ps fixed | 16 | 0.0058 | 5.000 |
| hd | tt | mux2i_1 | A0->Y | 10 ps fixed | 16 | 0.0112 | 10.000 |
| hd | tt | mux2i_1 | A0->Y | 20 ps fixed | 16 | 0.0525 | 20.000 |
| hd | tt | nand2_1 | A->Y | table's own rule | 16 | 0.0000 | 4.078 |
| hd | tt | nand2_1 | A->Y | 1 ps fixed | 16 | 0.0002 | 1.000 |
| hd | tt | nand2_1 | A->Y | 5 ps fixed | 16 | 0.0116 | 5.000 |
| hd | tt | nand2_1 | A->Y | 10 ps fixed | 16 | 0.0113 | 10.000 |
| hd | tt | nand2_1 | A->Y | 20 ps fixed | 16 | 0.0620 | 20.000 |
| hd | tt | nand3_2 | A->Y | table's own rule | 16 | 0.0004 | 3.366 |
| hd | tt | nand3_2 | A->Y | 1 ps fixed | 16 | 0.0001 | 1.000 |
| hd | tt | nand3_2 | A->Y | 5 ps fixed | 16 | 0.0127 | 5.000 |
| hd | tt | nand3_2 | A->Y | 10 ps fixed | 16 | 0.0112 | 10.000 |
| hd | tt | nand3_2 | A->Y | 20 ps fixed | 16 | 0.0891 | 20.000 |
| hd | tt | o22ai_1 | A1->Y | table's own rule | 16 | 0.0003 | 4.251 |
| hd | tt | o22ai_1 | A1->Y | 1 ps fixed | 16 | 0.0004 | 1.000 |
| hd | tt | o22ai_1 | A1->Y | 5 ps fixed | 16 | 0.0111 | 5.000 |
| hd | tt | o22ai_1 | A1->Y | 10 ps fixed | 16 | 0.0049 | 10.000 |
| hd | tt | o22ai_1 | A1->Y | 20 ps fixed | 16 | 0.0314 | 20.000 |
| hdll | ff | a21oi_4 | A1->Y | table's own rule | 16 | 0.0009 | 2.896 |
| hdll | ff | a21oi_4 | A1->Y | 1 ps fixed | 16 | 0.0009 | 1.000 |
| hdll | ff | a21oi_4 | A1->Y | 5 ps fixed | 16 | 0.0133 | 5.000 |
| hdll | ff | a21oi_4 | A1->Y | 10 ps fixed | 16 | 0.0517 | 10.000 |
| hdll | ff | a21oi_4 | A1->Y | 20 ps fixed | 16 | 0.1457 | 20.000 |
| hdll | ff | buf_1 | A->X | table's own rule | 16 | 0.0004 | 1.000 |
| hdll | ff | buf_1 | A->X | 1 ps fixed | 16 | 0.0025 | 1.000 |
| hdll | ff | buf_1 | A->X | 5 ps fixed | 16 | 0.0733 | 5.000 |
| hdll | ff | buf_1 | A->X | 10 ps fixed | 16 | 0.0275 | 10.000 |
| hdll | ff | buf_1 | A->X | 20 ps fixed | 16 | 0.1020 | 20.000 |
| hdll | ff | ebufn_2 | A->Z | table's own rule | 16 | 0.0000 | 1.675 |
| hdll | ff | ebufn_2 | A->Z | 1 ps fixed | 16 | 0.0000 | 1.000 |
| hdll | ff | ebufn_2 | A->Z | 5 ps fixed | 16 | 0.0000 | 5.000 |
| hdll | ff | ebufn_2 | A->Z | 10 ps fixed | 16 | 0.0000 | 10.000 |
| hdll | ff | ebufn_2 | A->Z | 20 ps fixed | 16 | 0.0000 | 20.000 |
| hdll | ff | inv_1 | A->Y | table's own rule | 16 | 0.0005 | 2.369 |
| hdll | ff | inv_1 | A->Y | 1 ps fixed | 16 | 0.0005 | 1.000 |
| hdll | ff | inv_1 | A->Y | 5 ps fixed | 16 | 0.0071 | 5.000 |
| hdll | ff | inv_1 | A->Y | 10 ps fixed | 16 | 0.0346 | 10.000 |
| hdll | ff | inv_1 | A->Y | 20 ps fixed | 16 | 0.2078 | 20.000 |
| hdll | ff | mux2i_1 | A0->Y | table's own rule | 16 | 0.0005 | 4.522 |
| hdll | ff | mux2i_1 | A0->Y | 1 ps fixed | 16 | 0.0006 | 1.000 |
| hdll | ff | mux2i_1 | A0->Y | 5 ps fixed | 16 | 0.0127 | 5.000 |
| hdll | ff | mux2i_1 | A0->Y | 10 ps fixed | 16 | 0.0300 | 10.000 |
| hdll | ff | mux2i_1 | A0->Y | 20 ps fixed | 16 | 0.0506 | 20.000 |
| hdll | ff | nand2_1 | A->Y | table's own rule | 16 | 0.0008 | 2.619 |
| hdll | ff | nand2_1 | A->Y | 1 ps fixed | 16 | 0.0016 | 1.000 |
| hdll | ff | nand2_1 | A->Y | 5 ps fixed | 16 | 0.0205 | 5.000 |
| hdll | ff | nand2_1 | A->Y | 10 ps fixed | 16 | 0.0792 | 10.000 |
| hdll | ff | nand2_1 | A->Y | 20 ps fixed | 16 | 0.2044 | 20.000 |
| hdll | ff | nand3_2 | A->Y | table's own rule | 16 | 0.0006 | 2.596 |
| hdll | ff | nand3_2 | A->Y | 1 ps fixed | 16 | 0.0008 | 1.000 |
| hdll | ff | nand3_2 | A->Y | 5 ps fixed | 16 | 0.0073 | 5.000 |
| hdll | ff | nand3_2 | A->Y | 10 ps fixed | 16 | 0.0309 | 10.000 |
| hdll | ff | nand3_2 | A->Y | 20 ps fixed | 16 | 0.2197 | 20.000 |
| hdll | ff | o22ai_1 | A1->Y | table's own rule | 16 | 0.0006 | 3.426 |
| hdll | ff | o22ai_1 | A1->Y | 1 ps fixed | 16 | 0.0003 | 1.000 |
| hdll | ff | o22ai_1 | A1->Y | 5 ps fixed | 16 | 0.0035 | 5.000 |
| hdll | ff | o22ai_1 | A1->Y | 10 ps fixed | 16 | 0.0108 | 10.000 |
| hdll | ff | o22ai_1 | A1->Y | 20 ps fixed | 16 | 0.0661 | 20.000 |
| hdll | ss | a21oi_4 | A1->Y | table's own rule | 16 | 0.0000 | 4.871 |
| hdll | ss | a21oi_4 | A1->Y | 1 ps fixed | 16 | 0.0000 | 1.000 |
| hdll | ss | a21oi_4 | A1->Y | 5 ps fixed | 16 | 0.0009 | 5.000 |
| hdll | ss | a21oi_4 | A1->Y | 10 ps fixed | 16 | 0.0016 | 10.000 |
| hdll | ss | a21oi_4 | A1->Y | 20 ps fixed | 16 | 0.0105 | 20.000 |
| hdll | ss | buf_1 | A->X | table's own rule | 16 | 0.0001 | 1.678 |
| hdll | ss | buf_1 | A->X | 1 ps fixed | 16 | 0.0001 | 1.000 |
| hdll | ss | buf_1 | A->X | 5 ps fixed | 16 | 0.0084 | 5.000 |
| hdll | ss | buf_1 | A->X | 10 ps fixed | 16 | 0.0060 | 10.000 |
| hdll | ss | buf_1 | A->X | 20 ps fixed | 16 | 0.0130 | 20.000 |
| hdll | ss | ebufn_2 | A->Z | table's own rule | 16 | 0.0000 | 3.930 |
| hdll | ss | ebufn_2 | A->Z | 1 ps fixed | 16 | 0.0000 | 1.000 |
| hdll | ss | ebufn_2 | A->Z | 5 ps fixed | 16 | 0.0000 | 5.000 |
| hdll | ss | ebufn_2 | A->Z | 10 ps fixed | 16 | 0.0000 | 10.000 |
| hdll | ss | ebufn_2 | A->Z | 20 ps fixed | 16 | 0.0000 | 20.000 |
| hdll | ss | inv_1 | A->Y | table's own rule | 16 | 0.0000 | 7.491 |
| hdll | ss | inv_1 | A->Y | 1 ps fixed | 16 | 0.0000 | 1.000 |
| hdll | ss | inv_1 | A->Y | 5 ps fixed | 16 | 0.0008 | 5.000 |
| hdll | ss | inv_1 | A->Y | 10 ps fixed | 16 | 0.0027 | 10.000 |
| hdll | ss | inv_1 | A->Y | 20 ps fixed | 16 | 0.0062 | 20.000 |
| hdll | ss | mux2i_1 | A0->Y | table's own rule | 16 | 0.0000 | 10.398 |
| hdll | ss | mux2i_1 | A0->Y | 1 ps fixed | 16 | 0.0000 | 1.000 |
| hdll | ss | mux2i_1 | A0->Y | 5 ps fixed | 16 | 0.0006 | 5.000 |
| hdll | ss | mux2i_1 | A0->Y | 10 ps fixed | 16 | 0.0042 | 10.000 |
| hdll | ss | mux2i_1 | A0->Y | 20 ps fixed | 16 | 0.0034 | 20.000 |
| hdll | ss | nand2_1 | A->Y | table's own rule | 16 | 0.0000 | 7.792 |
| hdll | ss | nand2_1 | A->Y | 1 ps fixed | 16 | 0.0000 | 1.000 |
| hdll | ss | nand2_1 | A->Y | 5 ps fixed | 16 | 0.0005 | 5.000 |
| hdll | ss | nand2_1 | A->Y | 10 ps fixed | 16 | 0.0021 | 10.000 |
| hdll | ss | nand2_1 | A->Y | 20 ps fixed | 16 | 0.0086 | 20.000 |
| hdll | ss | nand3_2 | A->Y | table's own rule | 16 | 0.0000 | 7.515 |
| hdll | ss | nand3_2 | A->Y | 1 ps fixed | 16 | 0.0000 | 1.000 |
| hdll | ss | nand3_2 | A->Y | 5 ps fixed | 16 | 0.0006 | 5.000 |
| hdll | ss | nand3_2 | A->Y | 10 ps fixed | 16 | 0.0023 | 10.000 |
| hdll | ss | nand3_2 | A->Y | 20 ps fixed | 16 | 0.0094 | 20.000 |
| hdll | ss | o22ai_1 | A1->Y | table's own rule | 16 | 0.0000 | 6.889 |
| hdll | ss | o22ai_1 | A1->Y | 1 ps fixed | 16 | 0.0001 | 1.000 |
| hdll | ss | o22ai_1 | A1->Y | 5 ps fixed | 16 | 0.0008 | 5.000 |
| hdll | ss | o22ai_1 | A1->Y | 10 ps fixed | 16 | 0.0044 | 10.000 |
| hdll | ss | o22ai_1 | A1->Y | 20 ps fixed | 16 | 0.0094 | 20.000 |
| hdll | tt | a21oi_4 | A1->Y | table's own rule | 16 | 0.0008 | 2.653 |
| hdll | tt | a21oi_4 | A1->Y | 1 ps fixed | 16 | 0.0006 | 1.000 |
| hdll | tt | a21oi_4 | A1->Y | 5 ps fixed | 16 | 0.0024 | 5.000 |
| hdll | tt | a21oi_4 | A1->Y | 10 ps fixed | 16 | 0.0159 | 10.000 |
| hdll | tt | a21oi_4 | A1->Y | 20 ps fixed | 16 | 0.0707 | 20.000 |
| hdll | tt | buf_1 | A->X | table's own rule | 16 | 0.0008 | 1.000 |
| hdll | tt | buf_1 | A->X | 1 ps fixed | 16 | 0.0014 | 1.000 |
| hdll | tt | buf_1 | A->X | 5 ps fixed | 16 | 0.0149 | 5.000 |
| hdll | tt | buf_1 | A->X | 10 ps fixed | 16 | 0.0378 | 10.000 |
| hdll | tt | buf_1 | A->X | 20 ps fixed | 16 | 0.0245 | 20.000 |
| hdll | tt | ebufn_2 | A->Z | table's own rule | 16 | 0.0000 | 1.718 |
| hdll | tt | ebufn_2 | A->Z | 1 ps fixed | 16 | 0.0000 | 1.000 |
| hdll | tt | ebufn_2 | A->Z | 5 ps fixed | 16 | 0.0000 | 5.000 |
| hdll | tt | ebufn_2 | A->Z | 10 ps fixed | 16 | 0.0000 | 10.000 |
| hdll | tt | ebufn_2 | A->Z | 20 ps fixed | 16 | 0.0000 | 20.000 |
| hdll | tt | inv_1 | A->Y | table's own rule | 16 | 0.0008 | 3.042 |
| hdll | tt | inv_1 | A->Y | 1 ps fixed | 16 | 0.0008 | 1.000 |
| hdll | tt | inv_1 | A->Y | 5 ps fixed | 16 | 0.0050 | 5.000 |
| hdll | tt | inv_1 | A->Y | 10 ps fixed | 16 | 0.0220 | 10.000 |
| hdll | tt | inv_1 | A->Y | 20 ps fixed | 16 | 0.2687 | 20.000 |
| hdll | tt | mux2i_1 | A0->Y | table's own rule | 16 | 0.0005 | 5.101 |
| hdll | tt | mux2i_1 | A0->Y | 1 ps fixed | 16 | 0.0005 | 1.000 |
| hdll | tt | mux2i_1 | A0->Y | 5 ps fixed | 16 | 0.0096 | 5.000 |
| hdll | tt | mux2i_1 | A0->Y | 10 ps fixed | 16 | 0.0297 | 10.000 |
| hdll | tt | mux2i_1 | A0->Y | 20 ps fixed | 16 | 0.0524 | 20.000 |
| hdll | tt | nand2_1 | A->Y | table's own rule | 16 | 0.0004 | 2.907 |
| hdll | tt | nand2_1 | A->Y | 1 ps fixed | 16 | 0.0006 | 1.000 |
| hdll | tt | nand2_1 | A->Y | 5 ps fixed | 16 | 0.0044 | 5.000 |
| hdll | tt | nand2_1 | A->Y | 10 ps fixed | 16 | 0.0324 | 10.000 |
| hdll | tt | nand2_1 | A->Y | 20 ps fixed | 16 | 0.1546 | 20.000 |
| hdll | tt | nand3_2 | A->Y | table's own rule | 16 | 0.0002 | 2.739 |
| hdll | tt | nand3_2 | A->Y | 1 ps fixed | 16 | 0.0003 | 1.000 |
| hdll | tt | nand3_2 | A->Y | 5 ps fixed | 16 | 0.0058 | 5.000 |
| hdll | tt | nand3_2 | A->Y | 10 ps fixed | 16 | 0.0058 | 10.000 |
| hdll | tt | nand3_2 | A->Y | 20 ps fixed | 16 | 0.1892 | 20.000 |
| hdll | tt | o22ai_1 | A1->Y | table's own rule | 16 | 0.0006 | 3.534 |
| hdll | tt | o22ai_1 | A1->Y | 1 ps fixed | 16 | 0.0006 | 1.000 |
| hdll | tt | o22ai_1 | A1->Y | 5 ps fixed | 16 | 0.0064 | 5.000 |
| hdll | tt | o22ai_1 | A1->Y | 10 ps fixed | 16 | 0.0303 | 10.000 |
| hdll | tt | o22ai_1 | A1->Y | 20 ps fixed | 16 | 0.0229 | 20.000 |

Over every chosen table, beside the reference's 0.5 %:

| step | values | median spread (%) | largest step (ps) |
|---|---:|---:|---:|
| table's own rule | 816 | 0.0000 | 12.429 |
| 1 ps fixed | 816 | 0.0000 | 1.000 |
| 5 ps fixed | 816 | 0.0027 | 5.000 |
| 10 ps fixed | 816 | 0.0060 | 10.000 |
| 20 ps fixed | 816 | 0.0219 | 20.000 |

## Base spreads

At 2064 of 4114 entries every ramp start gave exactly the replay's value to the six significant digits that ngspice prints, so the step and reltol variants carry the spread of those entries. ngspice holds the circuit at its operating point until the source's first corner and breaks there, so a later start mostly moves the waveform in time.

The variant farthest from the replay, counted over the entries: double step 3497, half step 203, reltol a decade above 9, reltol a decade below 57, start 1.50 steps 30.

```
           0 ps |    318 | ###########
   0 to 0.01 ps |   1556 | ##################################################
0.01 to 0.03 ps |    702 | #######################
 0.03 to 0.1 ps |    825 | ###########################
  0.1 to 0.3 ps |    621 | ####################
    0.3 to 1 ps |     82 | ###
      1 to 3 ps |     10 | #
      over 3 ps |      0 | 
```

## Refused tables

No table is refused.

## Cost

The probe ran 12933 points in 4539 ngspice seconds, model loads included (0.351 s a point). The sweep of the same pin pairs took 8252 ngspice seconds, so the probe took 0.55 times the sweep's time. The largest count of spread and tightened runs of one table was 104, 5 batches of 24.
