* probe: model load and one .op of three 34-cell beta-1.0 columns, schematic netlists
.option gmin=1e-15
Xc0r0 bl0 blb0 0 q0_0 qb0_0 vdd 0 grotile_bitcell_b10
Xc0r1 bl0 blb0 0 q0_1 qb0_1 vdd 0 grotile_bitcell_b10
Xc0r2 bl0 blb0 0 q0_2 qb0_2 vdd 0 grotile_bitcell_b10
Xc0r3 bl0 blb0 0 q0_3 qb0_3 vdd 0 grotile_bitcell_b10
Xc0r4 bl0 blb0 0 q0_4 qb0_4 vdd 0 grotile_bitcell_b10
Xc0r5 bl0 blb0 0 q0_5 qb0_5 vdd 0 grotile_bitcell_b10
Xc0r6 bl0 blb0 0 q0_6 qb0_6 vdd 0 grotile_bitcell_b10
Xc0r7 bl0 blb0 0 q0_7 qb0_7 vdd 0 grotile_bitcell_b10
Xc0r8 bl0 blb0 0 q0_8 qb0_8 vdd 0 grotile_bitcell_b10
Xc0r9 bl0 blb0 0 q0_9 qb0_9 vdd 0 grotile_bitcell_b10
Xc0r10 bl0 blb0 0 q0_10 qb0_10 vdd 0 grotile_bitcell_b10
Xc0r11 bl0 blb0 0 q0_11 qb0_11 vdd 0 grotile_bitcell_b10
Xc0r12 bl0 blb0 0 q0_12 qb0_12 vdd 0 grotile_bitcell_b10
Xc0r13 bl0 blb0 0 q0_13 qb0_13 vdd 0 grotile_bitcell_b10
Xc0r14 bl0 blb0 0 q0_14 qb0_14 vdd 0 grotile_bitcell_b10
Xc0r15 bl0 blb0 0 q0_15 qb0_15 vdd 0 grotile_bitcell_b10
Xc0r16 bl0 blb0 0 q0_16 qb0_16 vdd 0 grotile_bitcell_b10
Xc0r17 bl0 blb0 0 q0_17 qb0_17 vdd 0 grotile_bitcell_b10
Xc0r18 bl0 blb0 0 q0_18 qb0_18 vdd 0 grotile_bitcell_b10
Xc0r19 bl0 blb0 0 q0_19 qb0_19 vdd 0 grotile_bitcell_b10
Xc0r20 bl0 blb0 0 q0_20 qb0_20 vdd 0 grotile_bitcell_b10
Xc0r21 bl0 blb0 0 q0_21 qb0_21 vdd 0 grotile_bitcell_b10
Xc0r22 bl0 blb0 0 q0_22 qb0_22 vdd 0 grotile_bitcell_b10
Xc0r23 bl0 blb0 0 q0_23 qb0_23 vdd 0 grotile_bitcell_b10
Xc0r24 bl0 blb0 0 q0_24 qb0_24 vdd 0 grotile_bitcell_b10
Xc0r25 bl0 blb0 0 q0_25 qb0_25 vdd 0 grotile_bitcell_b10
Xc0r26 bl0 blb0 0 q0_26 qb0_26 vdd 0 grotile_bitcell_b10
Xc0r27 bl0 blb0 0 q0_27 qb0_27 vdd 0 grotile_bitcell_b10
Xc0r28 bl0 blb0 0 q0_28 qb0_28 vdd 0 grotile_bitcell_b10
Xc0r29 bl0 blb0 0 q0_29 qb0_29 vdd 0 grotile_bitcell_b10
Xc0r30 bl0 blb0 0 q0_30 qb0_30 vdd 0 grotile_bitcell_b10
Xc0r31 bl0 blb0 0 q0_31 qb0_31 vdd 0 grotile_bitcell_b10
Xc0r32 bl0 blb0 0 q0_32 qb0_32 vdd 0 grotile_bitcell_b10
Xc0r33 bl0 blb0 0 q0_33 qb0_33 vdd 0 grotile_bitcell_b10
Xc1r0 bl1 blb1 0 q1_0 qb1_0 vdd 0 grotile_bitcell_b10
Xc1r1 bl1 blb1 0 q1_1 qb1_1 vdd 0 grotile_bitcell_b10
Xc1r2 bl1 blb1 0 q1_2 qb1_2 vdd 0 grotile_bitcell_b10
Xc1r3 bl1 blb1 0 q1_3 qb1_3 vdd 0 grotile_bitcell_b10
Xc1r4 bl1 blb1 0 q1_4 qb1_4 vdd 0 grotile_bitcell_b10
Xc1r5 bl1 blb1 0 q1_5 qb1_5 vdd 0 grotile_bitcell_b10
Xc1r6 bl1 blb1 0 q1_6 qb1_6 vdd 0 grotile_bitcell_b10
Xc1r7 bl1 blb1 0 q1_7 qb1_7 vdd 0 grotile_bitcell_b10
Xc1r8 bl1 blb1 0 q1_8 qb1_8 vdd 0 grotile_bitcell_b10
Xc1r9 bl1 blb1 0 q1_9 qb1_9 vdd 0 grotile_bitcell_b10
Xc1r10 bl1 blb1 0 q1_10 qb1_10 vdd 0 grotile_bitcell_b10
Xc1r11 bl1 blb1 0 q1_11 qb1_11 vdd 0 grotile_bitcell_b10
Xc1r12 bl1 blb1 0 q1_12 qb1_12 vdd 0 grotile_bitcell_b10
Xc1r13 bl1 blb1 0 q1_13 qb1_13 vdd 0 grotile_bitcell_b10
Xc1r14 bl1 blb1 0 q1_14 qb1_14 vdd 0 grotile_bitcell_b10
Xc1r15 bl1 blb1 0 q1_15 qb1_15 vdd 0 grotile_bitcell_b10
Xc1r16 bl1 blb1 0 q1_16 qb1_16 vdd 0 grotile_bitcell_b10
Xc1r17 bl1 blb1 0 q1_17 qb1_17 vdd 0 grotile_bitcell_b10
Xc1r18 bl1 blb1 0 q1_18 qb1_18 vdd 0 grotile_bitcell_b10
Xc1r19 bl1 blb1 0 q1_19 qb1_19 vdd 0 grotile_bitcell_b10
Xc1r20 bl1 blb1 0 q1_20 qb1_20 vdd 0 grotile_bitcell_b10
Xc1r21 bl1 blb1 0 q1_21 qb1_21 vdd 0 grotile_bitcell_b10
Xc1r22 bl1 blb1 0 q1_22 qb1_22 vdd 0 grotile_bitcell_b10
Xc1r23 bl1 blb1 0 q1_23 qb1_23 vdd 0 grotile_bitcell_b10
Xc1r24 bl1 blb1 0 q1_24 qb1_24 vdd 0 grotile_bitcell_b10
Xc1r25 bl1 blb1 0 q1_25 qb1_25 vdd 0 grotile_bitcell_b10
Xc1r26 bl1 blb1 0 q1_26 qb1_26 vdd 0 grotile_bitcell_b10
Xc1r27 bl1 blb1 0 q1_27 qb1_27 vdd 0 grotile_bitcell_b10
Xc1r28 bl1 blb1 0 q1_28 qb1_28 vdd 0 grotile_bitcell_b10
Xc1r29 bl1 blb1 0 q1_29 qb1_29 vdd 0 grotile_bitcell_b10
Xc1r30 bl1 blb1 0 q1_30 qb1_30 vdd 0 grotile_bitcell_b10
Xc1r31 bl1 blb1 0 q1_31 qb1_31 vdd 0 grotile_bitcell_b10
Xc1r32 bl1 blb1 0 q1_32 qb1_32 vdd 0 grotile_bitcell_b10
Xc1r33 bl1 blb1 0 q1_33 qb1_33 vdd 0 grotile_bitcell_b10
Xc2r0 bl2 blb2 0 q2_0 qb2_0 vdd 0 grotile_bitcell_b10
Xc2r1 bl2 blb2 0 q2_1 qb2_1 vdd 0 grotile_bitcell_b10
Xc2r2 bl2 blb2 0 q2_2 qb2_2 vdd 0 grotile_bitcell_b10
Xc2r3 bl2 blb2 0 q2_3 qb2_3 vdd 0 grotile_bitcell_b10
Xc2r4 bl2 blb2 0 q2_4 qb2_4 vdd 0 grotile_bitcell_b10
Xc2r5 bl2 blb2 0 q2_5 qb2_5 vdd 0 grotile_bitcell_b10
Xc2r6 bl2 blb2 0 q2_6 qb2_6 vdd 0 grotile_bitcell_b10
Xc2r7 bl2 blb2 0 q2_7 qb2_7 vdd 0 grotile_bitcell_b10
Xc2r8 bl2 blb2 0 q2_8 qb2_8 vdd 0 grotile_bitcell_b10
Xc2r9 bl2 blb2 0 q2_9 qb2_9 vdd 0 grotile_bitcell_b10
Xc2r10 bl2 blb2 0 q2_10 qb2_10 vdd 0 grotile_bitcell_b10
Xc2r11 bl2 blb2 0 q2_11 qb2_11 vdd 0 grotile_bitcell_b10
Xc2r12 bl2 blb2 0 q2_12 qb2_12 vdd 0 grotile_bitcell_b10
Xc2r13 bl2 blb2 0 q2_13 qb2_13 vdd 0 grotile_bitcell_b10
Xc2r14 bl2 blb2 0 q2_14 qb2_14 vdd 0 grotile_bitcell_b10
Xc2r15 bl2 blb2 0 q2_15 qb2_15 vdd 0 grotile_bitcell_b10
Xc2r16 bl2 blb2 0 q2_16 qb2_16 vdd 0 grotile_bitcell_b10
Xc2r17 bl2 blb2 0 q2_17 qb2_17 vdd 0 grotile_bitcell_b10
Xc2r18 bl2 blb2 0 q2_18 qb2_18 vdd 0 grotile_bitcell_b10
Xc2r19 bl2 blb2 0 q2_19 qb2_19 vdd 0 grotile_bitcell_b10
Xc2r20 bl2 blb2 0 q2_20 qb2_20 vdd 0 grotile_bitcell_b10
Xc2r21 bl2 blb2 0 q2_21 qb2_21 vdd 0 grotile_bitcell_b10
Xc2r22 bl2 blb2 0 q2_22 qb2_22 vdd 0 grotile_bitcell_b10
Xc2r23 bl2 blb2 0 q2_23 qb2_23 vdd 0 grotile_bitcell_b10
Xc2r24 bl2 blb2 0 q2_24 qb2_24 vdd 0 grotile_bitcell_b10
Xc2r25 bl2 blb2 0 q2_25 qb2_25 vdd 0 grotile_bitcell_b10
Xc2r26 bl2 blb2 0 q2_26 qb2_26 vdd 0 grotile_bitcell_b10
Xc2r27 bl2 blb2 0 q2_27 qb2_27 vdd 0 grotile_bitcell_b10
Xc2r28 bl2 blb2 0 q2_28 qb2_28 vdd 0 grotile_bitcell_b10
Xc2r29 bl2 blb2 0 q2_29 qb2_29 vdd 0 grotile_bitcell_b10
Xc2r30 bl2 blb2 0 q2_30 qb2_30 vdd 0 grotile_bitcell_b10
Xc2r31 bl2 blb2 0 q2_31 qb2_31 vdd 0 grotile_bitcell_b10
Xc2r32 bl2 blb2 0 q2_32 qb2_32 vdd 0 grotile_bitcell_b10
Xc2r33 bl2 blb2 0 q2_33 qb2_33 vdd 0 grotile_bitcell_b10
Vdd vdd 0 {vdd}
Vbl0 bl0 0 {vdd}
Vblb0 blb0 0 {vdd}
Vbl1 bl1 0 {vdd}
Vblb1 blb1 0 {vdd}
Vbl2 bl2 0 {vdd}
Vblb2 blb2 0 {vdd}
.control
op
print i(vdd)
.endc
