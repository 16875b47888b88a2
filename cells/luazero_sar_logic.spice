.subckt luazero_sar_logic phs phse phi rst_n outp outn valid clkc done
+ trk_a trkb_a trke_a cmp_a dmp_a dsw_a ba3 ba2 ba1 ba0
+ trk_b trkb_b trke_b cmp_b dmp_b dsw_b bb3 bb2 bb1 bb0
+ trk_c trkb_c trke_c cmp_c dmp_c dsw_c bc3 bc2 bc1 bc0
+ y3 y2 y1 y0 code3 code2 code1 code0 s0 s1 s2 vdig vss

* phase helpers
x_phs_n phs_n phs vdig vss sg13g2_inv_2
x_phi_n phi_n phi vdig vss sg13g2_inv_1
x_phi_late phi_late phi vdig vss sg13g2_dlygate4sd3_1
x_phi_late_n phi_late_n phi_late vdig vss sg13g2_inv_2
x_rst rst rst_n vdig vss sg13g2_inv_1
x_engine_rst engine_rst_n phse phs_n rst vdig vss sg13g2_a21oi_1

* role state
* The ring advances after phi_late falls, so trk and trke are already forced low by
* phi_late_n and phi_n when the roles change.
x_state0 s0n s0 phi_late_n s2n rst_n vdig vss sg13g2_dfrbp_1
x_state1 s1 s1n phi_late_n s0 rst_n vdig vss sg13g2_dfrbp_1
x_state2 s2 s2n phi_late_n s1 rst_n vdig vss sg13g2_dfrbp_1

* array a: p in s0, h in s1, x in s2
x_trk_a trk_a phi_late_n s1 vdig vss sg13g2_nor2_2
x_trkb_a trkb_a trk_a vdig vss sg13g2_inv_2
x_trke_a trke_a phi_n s1 vdig vss sg13g2_nor2_1
x_cmp_a cmp_a phs_n s2 done vdig vss sg13g2_nor3_1
x_dmp_a dmp_a phs_n done_late_n s0n vdig vss sg13g2_nor3_1
x_dsw_a dsw_a phs_n done_late_n s2n vdig vss sg13g2_nor3_1
x_ba3 ba3 s2 code3n s2n y3n vdig vss sg13g2_a22oi_1
x_ba2 ba2 s2 code2n s2n y2n vdig vss sg13g2_a22oi_1
x_ba1 ba1 s2 code1n s2n y1n vdig vss sg13g2_a22oi_1
x_ba0 ba0 s2 code0n s2n y0n vdig vss sg13g2_a22oi_1

* array b: p in s2, h in s0, x in s1
x_trk_b trk_b phi_late_n s0 vdig vss sg13g2_nor2_2
x_trkb_b trkb_b trk_b vdig vss sg13g2_inv_2
x_trke_b trke_b phi_n s0 vdig vss sg13g2_nor2_1
x_cmp_b cmp_b phs_n s1 done vdig vss sg13g2_nor3_1
x_dmp_b dmp_b phs_n done_late_n s2n vdig vss sg13g2_nor3_1
x_dsw_b dsw_b phs_n done_late_n s1n vdig vss sg13g2_nor3_1
x_bb3 bb3 s1 code3n s1n y3n vdig vss sg13g2_a22oi_1
x_bb2 bb2 s1 code2n s1n y2n vdig vss sg13g2_a22oi_1
x_bb1 bb1 s1 code1n s1n y1n vdig vss sg13g2_a22oi_1
x_bb0 bb0 s1 code0n s1n y0n vdig vss sg13g2_a22oi_1

* array c: p in s1, h in s2, x in s0
x_trk_c trk_c phi_late_n s2 vdig vss sg13g2_nor2_2
x_trkb_c trkb_c trk_c vdig vss sg13g2_inv_2
x_trke_c trke_c phi_n s2 vdig vss sg13g2_nor2_1
x_cmp_c cmp_c phs_n s0 done vdig vss sg13g2_nor3_1
x_dmp_c dmp_c phs_n done_late_n s1n vdig vss sg13g2_nor3_1
x_dsw_c dsw_c phs_n done_late_n s0n vdig vss sg13g2_nor3_1
x_bc3 bc3 s0 code3n s0n y3n vdig vss sg13g2_a22oi_1
x_bc2 bc2 s0 code2n s0n y2n vdig vss sg13g2_a22oi_1
x_bc1 bc1 s0 code1n s0n y1n vdig vss sg13g2_a22oi_1
x_bc0 bc0 s0 code0n s0n y0n vdig vss sg13g2_a22oi_1

* comparator clock
* busy is high while valid is high and outside phase s. Its falling edge is delayed by
* six gates (DAC settling, and the start of conversion after phs rises), its rising
* edge by four gates, which keeps valid high longer than the two-gate difference.
x_busy busy valid phs vdig vss sg13g2_nand2b_1
x_busy1 busy1 busy vdig vss sg13g2_dlygate4sd3_1
x_busy2 busy2 busy1 vdig vss sg13g2_dlygate4sd3_1
x_busy3 busy3 busy2 vdig vss sg13g2_dlygate4sd3_1
x_busy4 busy4 busy3 vdig vss sg13g2_dlygate4sd3_1
x_busy5 busy5 busy4 vdig vss sg13g2_dlygate4sd3_1
x_busy6 busy6 busy5 vdig vss sg13g2_dlygate4sd3_1
x_hold hold busy4 busy6 vdig vss sg13g2_or2_1
x_clkc clkc phs_n done hold rst vdig vss sg13g2_nor4_2

* decision count
* Johnson count 000, 100, 110, 111, 011: t1 = q1 | q3, t2 = q2, t3 = q3 mark one,
* two and three decisions taken, done = !q1 & q3 marks four.
x_capture capture valid vdig vss sg13g2_dlygate4sd3_1
x_count1 q1 capture q3n engine_rst_n vdig vss sg13g2_dfrbpq_1
x_count2 q2 capture q1 engine_rst_n vdig vss sg13g2_dfrbpq_1
x_count3 q3 capture q2 engine_rst_n vdig vss sg13g2_dfrbpq_1
x_q3n q3n q3 vdig vss sg13g2_inv_1
x_t1n t1n q1 q3 vdig vss sg13g2_nor2_1
x_t1 t1 t1n vdig vss sg13g2_inv_1
x_t2n t2n q2 vdig vss sg13g2_inv_1
x_done done q1 q3 vdig vss sg13g2_nor2b_1
x_done_n done_n done vdig vss sg13g2_inv_1
x_done_delay done_delay done vdig vss sg13g2_dlygate4sd3_1
x_done_late_n done_late_n done done_delay vdig vss sg13g2_nand2_1

* successive approximation register
* Each bit is 0 until its trial step, 1 during it, outn from its decision on.
x_pick3 next3n t1 y3 t1n outn vdig vss sg13g2_a22oi_1
x_bit3 y3n capture next3n engine_rst_n vdig vss sg13g2_dfrbpq_1
x_y3 y3 y3n vdig vss sg13g2_inv_2
x_pick2 pick2n q2 y2 t2n outn vdig vss sg13g2_a22oi_1
x_next2 next2 t1 pick2n vdig vss sg13g2_nand2_1
x_bit2 y2 y2n capture next2 engine_rst_n vdig vss sg13g2_dfrbp_1
x_pick1 pick1n q3 y1 q3n outn vdig vss sg13g2_a22oi_1
x_next1 next1 q2 pick1n t1n vdig vss sg13g2_a21oi_1
x_bit1 y1 y1n capture next1 engine_rst_n vdig vss sg13g2_dfrbp_1
x_pick0 pick0n done y0 done_n outn vdig vss sg13g2_a22oi_1
x_next0 next0 q3 pick0n t2n vdig vss sg13g2_a21oi_1
x_bit0 y0 y0n capture next0 engine_rst_n vdig vss sg13g2_dfrbp_1

* output code, transparent during phase i while y is steady
x_code3 code3 y3 phi rst_n vdig vss sg13g2_dlhrq_1
x_code2 code2 y2 phi rst_n vdig vss sg13g2_dlhrq_1
x_code1 code1 y1 phi rst_n vdig vss sg13g2_dlhrq_1
x_code0 code0 y0 phi rst_n vdig vss sg13g2_dlhrq_1
x_code3n code3n code3 vdig vss sg13g2_inv_1
x_code2n code2n code2 vdig vss sg13g2_inv_1
x_code1n code1n code1 vdig vss sg13g2_inv_1
x_code0n code0n code0 vdig vss sg13g2_inv_1

.ends
