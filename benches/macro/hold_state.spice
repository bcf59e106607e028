* stored words of benches/macro/start.vec in their hold state
* written by scripts/gen_benches.py, do not edit
* hold switches, open from 1 ps on
.model hold_sw sw vt=0.5 vh=0 ron=1 roff=1e18
vhold_on hold_on 0 pwl(0 1 1p 0)
* word 0: a5c3
shold_xdut_xarr_xr0c0_q xdut.xarr.xr0c0_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr0c1_q xdut.xarr.xr0c1_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr0c2_qb xdut.xarr.xr0c2_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr0c3_qb xdut.xarr.xr0c3_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr0c4_qb xdut.xarr.xr0c4_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr0c5_qb xdut.xarr.xr0c5_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr0c6_q xdut.xarr.xr0c6_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr0c7_q xdut.xarr.xr0c7_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr0c8_q xdut.xarr.xr0c8_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr0c9_qb xdut.xarr.xr0c9_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr0c10_q xdut.xarr.xr0c10_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr0c11_qb xdut.xarr.xr0c11_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr0c12_qb xdut.xarr.xr0c12_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr0c13_q xdut.xarr.xr0c13_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr0c14_qb xdut.xarr.xr0c14_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr0c15_q xdut.xarr.xr0c15_q vdd hold_on 0 hold_sw
* word 1: 3bf4
shold_xdut_xarr_xr1c0_qb xdut.xarr.xr1c0_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr1c1_qb xdut.xarr.xr1c1_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr1c2_q xdut.xarr.xr1c2_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr1c3_qb xdut.xarr.xr1c3_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr1c4_q xdut.xarr.xr1c4_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr1c5_q xdut.xarr.xr1c5_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr1c6_q xdut.xarr.xr1c6_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr1c7_q xdut.xarr.xr1c7_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr1c8_q xdut.xarr.xr1c8_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr1c9_q xdut.xarr.xr1c9_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr1c10_qb xdut.xarr.xr1c10_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr1c11_q xdut.xarr.xr1c11_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr1c12_q xdut.xarr.xr1c12_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr1c13_q xdut.xarr.xr1c13_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr1c14_qb xdut.xarr.xr1c14_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr1c15_qb xdut.xarr.xr1c15_qb vdd hold_on 0 hold_sw
* word 2: 99ad
shold_xdut_xarr_xr2c0_q xdut.xarr.xr2c0_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr2c1_qb xdut.xarr.xr2c1_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr2c2_q xdut.xarr.xr2c2_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr2c3_q xdut.xarr.xr2c3_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr2c4_qb xdut.xarr.xr2c4_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr2c5_q xdut.xarr.xr2c5_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr2c6_qb xdut.xarr.xr2c6_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr2c7_q xdut.xarr.xr2c7_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr2c8_q xdut.xarr.xr2c8_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr2c9_qb xdut.xarr.xr2c9_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr2c10_qb xdut.xarr.xr2c10_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr2c11_q xdut.xarr.xr2c11_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr2c12_q xdut.xarr.xr2c12_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr2c13_qb xdut.xarr.xr2c13_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr2c14_qb xdut.xarr.xr2c14_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr2c15_q xdut.xarr.xr2c15_q vdd hold_on 0 hold_sw
* word 3: 7f66
shold_xdut_xarr_xr3c0_qb xdut.xarr.xr3c0_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr3c1_q xdut.xarr.xr3c1_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr3c2_q xdut.xarr.xr3c2_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr3c3_qb xdut.xarr.xr3c3_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr3c4_qb xdut.xarr.xr3c4_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr3c5_q xdut.xarr.xr3c5_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr3c6_q xdut.xarr.xr3c6_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr3c7_qb xdut.xarr.xr3c7_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr3c8_q xdut.xarr.xr3c8_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr3c9_q xdut.xarr.xr3c9_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr3c10_q xdut.xarr.xr3c10_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr3c11_q xdut.xarr.xr3c11_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr3c12_q xdut.xarr.xr3c12_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr3c13_q xdut.xarr.xr3c13_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr3c14_q xdut.xarr.xr3c14_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr3c15_qb xdut.xarr.xr3c15_qb vdd hold_on 0 hold_sw
* word 4: dd1f
shold_xdut_xarr_xr4c0_q xdut.xarr.xr4c0_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr4c1_q xdut.xarr.xr4c1_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr4c2_q xdut.xarr.xr4c2_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr4c3_q xdut.xarr.xr4c3_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr4c4_q xdut.xarr.xr4c4_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr4c5_qb xdut.xarr.xr4c5_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr4c6_qb xdut.xarr.xr4c6_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr4c7_qb xdut.xarr.xr4c7_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr4c8_q xdut.xarr.xr4c8_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr4c9_qb xdut.xarr.xr4c9_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr4c10_q xdut.xarr.xr4c10_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr4c11_q xdut.xarr.xr4c11_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr4c12_q xdut.xarr.xr4c12_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr4c13_qb xdut.xarr.xr4c13_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr4c14_q xdut.xarr.xr4c14_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr4c15_q xdut.xarr.xr4c15_q vdd hold_on 0 hold_sw
* word 5: b2d0
shold_xdut_xarr_xr5c0_qb xdut.xarr.xr5c0_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr5c1_qb xdut.xarr.xr5c1_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr5c2_qb xdut.xarr.xr5c2_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr5c3_qb xdut.xarr.xr5c3_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr5c4_q xdut.xarr.xr5c4_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr5c5_qb xdut.xarr.xr5c5_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr5c6_q xdut.xarr.xr5c6_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr5c7_q xdut.xarr.xr5c7_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr5c8_qb xdut.xarr.xr5c8_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr5c9_q xdut.xarr.xr5c9_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr5c10_qb xdut.xarr.xr5c10_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr5c11_qb xdut.xarr.xr5c11_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr5c12_q xdut.xarr.xr5c12_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr5c13_q xdut.xarr.xr5c13_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr5c14_qb xdut.xarr.xr5c14_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr5c15_q xdut.xarr.xr5c15_q vdd hold_on 0 hold_sw
* word 6: 1089
shold_xdut_xarr_xr6c0_q xdut.xarr.xr6c0_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr6c1_qb xdut.xarr.xr6c1_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr6c2_qb xdut.xarr.xr6c2_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr6c3_q xdut.xarr.xr6c3_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr6c4_qb xdut.xarr.xr6c4_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr6c5_qb xdut.xarr.xr6c5_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr6c6_qb xdut.xarr.xr6c6_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr6c7_q xdut.xarr.xr6c7_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr6c8_qb xdut.xarr.xr6c8_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr6c9_qb xdut.xarr.xr6c9_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr6c10_qb xdut.xarr.xr6c10_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr6c11_qb xdut.xarr.xr6c11_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr6c12_q xdut.xarr.xr6c12_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr6c13_qb xdut.xarr.xr6c13_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr6c14_qb xdut.xarr.xr6c14_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr6c15_qb xdut.xarr.xr6c15_qb vdd hold_on 0 hold_sw
* word 7: f642
shold_xdut_xarr_xr7c0_qb xdut.xarr.xr7c0_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr7c1_q xdut.xarr.xr7c1_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr7c2_qb xdut.xarr.xr7c2_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr7c3_qb xdut.xarr.xr7c3_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr7c4_qb xdut.xarr.xr7c4_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr7c5_qb xdut.xarr.xr7c5_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr7c6_q xdut.xarr.xr7c6_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr7c7_qb xdut.xarr.xr7c7_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr7c8_qb xdut.xarr.xr7c8_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr7c9_q xdut.xarr.xr7c9_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr7c10_q xdut.xarr.xr7c10_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr7c11_qb xdut.xarr.xr7c11_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr7c12_q xdut.xarr.xr7c12_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr7c13_q xdut.xarr.xr7c13_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr7c14_q xdut.xarr.xr7c14_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr7c15_q xdut.xarr.xr7c15_q vdd hold_on 0 hold_sw
* word 8: 547b
shold_xdut_xarr_xr8c0_q xdut.xarr.xr8c0_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr8c1_q xdut.xarr.xr8c1_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr8c2_qb xdut.xarr.xr8c2_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr8c3_q xdut.xarr.xr8c3_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr8c4_q xdut.xarr.xr8c4_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr8c5_q xdut.xarr.xr8c5_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr8c6_q xdut.xarr.xr8c6_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr8c7_qb xdut.xarr.xr8c7_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr8c8_qb xdut.xarr.xr8c8_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr8c9_qb xdut.xarr.xr8c9_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr8c10_q xdut.xarr.xr8c10_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr8c11_qb xdut.xarr.xr8c11_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr8c12_q xdut.xarr.xr8c12_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr8c13_qb xdut.xarr.xr8c13_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr8c14_q xdut.xarr.xr8c14_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr8c15_qb xdut.xarr.xr8c15_qb vdd hold_on 0 hold_sw
* word 9: 2a2c
shold_xdut_xarr_xr9c0_qb xdut.xarr.xr9c0_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr9c1_qb xdut.xarr.xr9c1_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr9c2_q xdut.xarr.xr9c2_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr9c3_q xdut.xarr.xr9c3_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr9c4_qb xdut.xarr.xr9c4_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr9c5_q xdut.xarr.xr9c5_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr9c6_qb xdut.xarr.xr9c6_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr9c7_qb xdut.xarr.xr9c7_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr9c8_qb xdut.xarr.xr9c8_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr9c9_q xdut.xarr.xr9c9_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr9c10_qb xdut.xarr.xr9c10_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr9c11_q xdut.xarr.xr9c11_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr9c12_qb xdut.xarr.xr9c12_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr9c13_q xdut.xarr.xr9c13_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr9c14_qb xdut.xarr.xr9c14_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr9c15_qb xdut.xarr.xr9c15_qb vdd hold_on 0 hold_sw
* word 10: 8be5
shold_xdut_xarr_xr10c0_q xdut.xarr.xr10c0_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr10c1_qb xdut.xarr.xr10c1_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr10c2_q xdut.xarr.xr10c2_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr10c3_qb xdut.xarr.xr10c3_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr10c4_qb xdut.xarr.xr10c4_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr10c5_q xdut.xarr.xr10c5_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr10c6_q xdut.xarr.xr10c6_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr10c7_q xdut.xarr.xr10c7_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr10c8_q xdut.xarr.xr10c8_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr10c9_q xdut.xarr.xr10c9_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr10c10_qb xdut.xarr.xr10c10_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr10c11_q xdut.xarr.xr10c11_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr10c12_qb xdut.xarr.xr10c12_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr10c13_qb xdut.xarr.xr10c13_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr10c14_qb xdut.xarr.xr10c14_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr10c15_q xdut.xarr.xr10c15_q vdd hold_on 0 hold_sw
* word 11: 699e
shold_xdut_xarr_xr11c0_qb xdut.xarr.xr11c0_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr11c1_q xdut.xarr.xr11c1_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr11c2_q xdut.xarr.xr11c2_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr11c3_q xdut.xarr.xr11c3_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr11c4_q xdut.xarr.xr11c4_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr11c5_qb xdut.xarr.xr11c5_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr11c6_qb xdut.xarr.xr11c6_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr11c7_q xdut.xarr.xr11c7_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr11c8_q xdut.xarr.xr11c8_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr11c9_qb xdut.xarr.xr11c9_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr11c10_qb xdut.xarr.xr11c10_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr11c11_q xdut.xarr.xr11c11_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr11c12_qb xdut.xarr.xr11c12_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr11c13_q xdut.xarr.xr11c13_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr11c14_q xdut.xarr.xr11c14_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr11c15_qb xdut.xarr.xr11c15_qb vdd hold_on 0 hold_sw
* word 12: cf57
shold_xdut_xarr_xr12c0_q xdut.xarr.xr12c0_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr12c1_q xdut.xarr.xr12c1_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr12c2_q xdut.xarr.xr12c2_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr12c3_qb xdut.xarr.xr12c3_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr12c4_q xdut.xarr.xr12c4_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr12c5_qb xdut.xarr.xr12c5_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr12c6_q xdut.xarr.xr12c6_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr12c7_qb xdut.xarr.xr12c7_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr12c8_q xdut.xarr.xr12c8_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr12c9_q xdut.xarr.xr12c9_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr12c10_q xdut.xarr.xr12c10_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr12c11_q xdut.xarr.xr12c11_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr12c12_qb xdut.xarr.xr12c12_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr12c13_qb xdut.xarr.xr12c13_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr12c14_q xdut.xarr.xr12c14_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr12c15_q xdut.xarr.xr12c15_q vdd hold_on 0 hold_sw
* word 13: ad08
shold_xdut_xarr_xr13c0_qb xdut.xarr.xr13c0_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr13c1_qb xdut.xarr.xr13c1_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr13c2_qb xdut.xarr.xr13c2_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr13c3_q xdut.xarr.xr13c3_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr13c4_qb xdut.xarr.xr13c4_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr13c5_qb xdut.xarr.xr13c5_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr13c6_qb xdut.xarr.xr13c6_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr13c7_qb xdut.xarr.xr13c7_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr13c8_q xdut.xarr.xr13c8_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr13c9_qb xdut.xarr.xr13c9_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr13c10_q xdut.xarr.xr13c10_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr13c11_q xdut.xarr.xr13c11_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr13c12_qb xdut.xarr.xr13c12_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr13c13_q xdut.xarr.xr13c13_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr13c14_qb xdut.xarr.xr13c14_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr13c15_q xdut.xarr.xr13c15_q vdd hold_on 0 hold_sw
* word 14: 02c1
shold_xdut_xarr_xr14c0_q xdut.xarr.xr14c0_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr14c1_qb xdut.xarr.xr14c1_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr14c2_qb xdut.xarr.xr14c2_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr14c3_qb xdut.xarr.xr14c3_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr14c4_qb xdut.xarr.xr14c4_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr14c5_qb xdut.xarr.xr14c5_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr14c6_q xdut.xarr.xr14c6_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr14c7_q xdut.xarr.xr14c7_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr14c8_qb xdut.xarr.xr14c8_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr14c9_q xdut.xarr.xr14c9_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr14c10_qb xdut.xarr.xr14c10_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr14c11_qb xdut.xarr.xr14c11_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr14c12_qb xdut.xarr.xr14c12_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr14c13_qb xdut.xarr.xr14c13_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr14c14_qb xdut.xarr.xr14c14_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr14c15_qb xdut.xarr.xr14c15_qb vdd hold_on 0 hold_sw
* word 15: e0fa
shold_xdut_xarr_xr15c0_qb xdut.xarr.xr15c0_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr15c1_q xdut.xarr.xr15c1_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr15c2_qb xdut.xarr.xr15c2_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr15c3_q xdut.xarr.xr15c3_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr15c4_q xdut.xarr.xr15c4_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr15c5_q xdut.xarr.xr15c5_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr15c6_q xdut.xarr.xr15c6_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr15c7_q xdut.xarr.xr15c7_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr15c8_qb xdut.xarr.xr15c8_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr15c9_qb xdut.xarr.xr15c9_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr15c10_qb xdut.xarr.xr15c10_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr15c11_qb xdut.xarr.xr15c11_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr15c12_qb xdut.xarr.xr15c12_qb vdd hold_on 0 hold_sw
shold_xdut_xarr_xr15c13_q xdut.xarr.xr15c13_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr15c14_q xdut.xarr.xr15c14_q vdd hold_on 0 hold_sw
shold_xdut_xarr_xr15c15_q xdut.xarr.xr15c15_q vdd hold_on 0 hold_sw
