* ============================================================================
* row_decoder.spice : static 4-to-16 row decoder
* ============================================================================

.subckt row_decoder a0 a1 a2 a3 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdd vss

* address complements
* _1 drive: each complement feeds two predecode gates
xinv_a0 a0_b a0 vdd vss sg13g2_inv_1
xinv_a1 a1_b a1 vdd vss sg13g2_inv_1
xinv_a2 a2_b a2 vdd vss sg13g2_inv_1
xinv_a3 a3_b a3 vdd vss sg13g2_inv_1

* predecode, active low
* _1 drive: each line feeds four row gates
xpre_low0  low_b0  a0_b  a1_b  vdd vss sg13g2_nand2_1
xpre_low1  low_b1  a0    a1_b  vdd vss sg13g2_nand2_1
xpre_low2  low_b2  a0_b  a1    vdd vss sg13g2_nand2_1
xpre_low3  low_b3  a0    a1    vdd vss sg13g2_nand2_1
xpre_high0 high_b0 a2_b  a3_b  vdd vss sg13g2_nand2_1
xpre_high1 high_b1 a2    a3_b  vdd vss sg13g2_nand2_1
xpre_high2 high_b2 a2_b  a3    vdd vss sg13g2_nand2_1
xpre_high3 high_b3 a2    a3    vdd vss sg13g2_nand2_1

* row selects
* _1 drive: each select feeds one wl_driver input
xsel0  sel0  low_b0 high_b0 vdd vss sg13g2_nor2_1
xsel1  sel1  low_b1 high_b0 vdd vss sg13g2_nor2_1
xsel2  sel2  low_b2 high_b0 vdd vss sg13g2_nor2_1
xsel3  sel3  low_b3 high_b0 vdd vss sg13g2_nor2_1
xsel4  sel4  low_b0 high_b1 vdd vss sg13g2_nor2_1
xsel5  sel5  low_b1 high_b1 vdd vss sg13g2_nor2_1
xsel6  sel6  low_b2 high_b1 vdd vss sg13g2_nor2_1
xsel7  sel7  low_b3 high_b1 vdd vss sg13g2_nor2_1
xsel8  sel8  low_b0 high_b2 vdd vss sg13g2_nor2_1
xsel9  sel9  low_b1 high_b2 vdd vss sg13g2_nor2_1
xsel10 sel10 low_b2 high_b2 vdd vss sg13g2_nor2_1
xsel11 sel11 low_b3 high_b2 vdd vss sg13g2_nor2_1
xsel12 sel12 low_b0 high_b3 vdd vss sg13g2_nor2_1
xsel13 sel13 low_b1 high_b3 vdd vss sg13g2_nor2_1
xsel14 sel14 low_b2 high_b3 vdd vss sg13g2_nor2_1
xsel15 sel15 low_b3 high_b3 vdd vss sg13g2_nor2_1

.ends row_decoder
