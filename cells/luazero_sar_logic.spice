.subckt luazero_sar_logic phs phsb phi phib phieb clkrn rst rst_n outp outn valid clkc done
+ y3 y2 y1 y0 code3 code2 code1 code0 s0 s0n s1 s1n s2 s2n
+ trk_a trkb_a trke_a cmp_a dmp_a dsw_a
+ trk_b trkb_b trke_b cmp_b dmp_b dsw_b
+ trk_c trkb_c trke_c cmp_c dmp_c dsw_c vdig vss

* register reset between phase I and phase S
* The register must hold the code until phase I has ended, because the sampler's references
* follow it, and must read 1000 before phase S opens. The reset pulse is the gap between the
* two while clk is high.
xgap gap clkrn phi phs vdig vss sg13g2_nor3_1
xers engine_rst_n gap rst vdig vss sg13g2_nor2_1

* comparator clock
* The register captures on vd. clkc falls one delay later and rises two delays after valid
* falls, so the dac has three delays and the comparator reset to settle before each decision.
* The first decision waits two delays after phs, while the bottom plates leave tracking for
* the reset code.
xvd vd valid vdig vss sg13g2_dlygate4sd3_1
xvl vdl vd vdig vss sg13g2_dlygate4sd3_1 $ dac settling: one delay left 1 ns at ss_cold
xps1 phsd phsb vdig vss sg13g2_dlygate4sd3_1 $ first decision: it started 0.4 ns after phs
xps2 phsbd phsd vdig vss sg13g2_dlygate4sd3_1
xclkc clkc phsbd done vdl rst vdig vss sg13g2_nor4_1

* array roles, advanced at the end of phase I: s0, s1, s2 one-hot
xra s1 s1n phib s0 rst_n vdig vss sg13g2_dfrbp_1
xrb s2 s2n phib s1 rst_n vdig vss sg13g2_dfrbp_1
xs0 s0 s1 s2 vdig vss sg13g2_nor2_1
xs0n s0n s0 vdig vss sg13g2_inv_1

* successive approximation register
* The register reads the dac code directly: decided bits, the trial bit, zeros, then a marker
* that sets done. Each capture gives the trial bit the decision and sets the bit below it.
* At a capture exactly one comparator output is high, so outp stands for the inverse of outn.
xr3 y3n y3 vd d3 engine_rst_n vdig vss sg13g2_dfrbp_1
xr2 y2 y2n vd d2 engine_rst_n vdig vss sg13g2_dfrbp_1
xr1 y1 y1n vd d1 engine_rst_n vdig vss sg13g2_dfrbp_1
xr0 y0 vd d0 engine_rst_n vdig vss sg13g2_dfrbpq_1
xmark done donen vd below1 engine_rst_n vdig vss sg13g2_dfrbp_1

* set bits below each position
xbelow1n below1n y0 done vdig vss sg13g2_nor2_1
xbelow1 below1 below1n vdig vss sg13g2_inv_1
xbelow2 below2 y1n below1n vdig vss sg13g2_nand2_1
xbelow2n below2n below2 vdig vss sg13g2_inv_1
xbelow3n below3n y2 below2 vdig vss sg13g2_nor2_1

* next state: keep when set with a bit below, take outn as trial, set when the bit above is trial
xd3 d3 below3n outp y3n vdig vss sg13g2_a21o_1
xkeep2 keep2 below2n outp vdig vss sg13g2_nand2_1
xset2 set2 below2 y3n vdig vss sg13g2_nor2_1
xd2 d2 set2 keep2 y2 vdig vss sg13g2_mux2_1
xkeep1 keep1 below1n outp vdig vss sg13g2_nand2_1
xset1 set1 below1 y2n vdig vss sg13g2_nor2_1
xd1 d1 set1 keep1 y1 vdig vss sg13g2_mux2_1
xkeep0 keep0 donen outp vdig vss sg13g2_nand2_1
xset0 set0 done y1n vdig vss sg13g2_nor2_1
xd0 d0 set0 keep0 y0 vdig vss sg13g2_mux2_1

* output code, transparent in phase I while the register holds
xcode3 code3 y3 phi rst_n vdig vss sg13g2_dlhrq_1
xcode2 code2 y2 phi rst_n vdig vss sg13g2_dlhrq_1
xcode1 code1 y1 phi rst_n vdig vss sg13g2_dlhrq_1
xcode0 code0 y0 phi rst_n vdig vss sg13g2_dlhrq_1

* array a: p in s0, h in s1, x in s2
xtrke_a trke_a phieb s1 vdig vss sg13g2_nor2_1
xtrk_a trk_a phib s1 vdig vss sg13g2_nor2_2
xtrkb_a trkb_a trk_a vdig vss sg13g2_inv_2
xcmp_a cmp_a phsb done s2 vdig vss sg13g2_nor3_1
xdmp_a dmp_a phsb donen s0n vdig vss sg13g2_nor3_1
xdsw_a dsw_a phsb s2n vdig vss sg13g2_nor2_1

* array b: p in s2, h in s0, x in s1
xtrke_b trke_b phieb s0 vdig vss sg13g2_nor2_1
xtrk_b trk_b phib s0 vdig vss sg13g2_nor2_2
xtrkb_b trkb_b trk_b vdig vss sg13g2_inv_2
xcmp_b cmp_b phsb done s1 vdig vss sg13g2_nor3_1
xdmp_b dmp_b phsb donen s2n vdig vss sg13g2_nor3_1
xdsw_b dsw_b phsb s1n vdig vss sg13g2_nor2_1

* array c: p in s1, h in s2, x in s0
xtrke_c trke_c phieb s2 vdig vss sg13g2_nor2_1
xtrk_c trk_c phib s2 vdig vss sg13g2_nor2_2
xtrkb_c trkb_c trk_c vdig vss sg13g2_inv_2
xcmp_c cmp_c phsb done s0 vdig vss sg13g2_nor3_1
xdmp_c dmp_c phsb donen s1n vdig vss sg13g2_nor3_1
xdsw_c dsw_c phsb s0n vdig vss sg13g2_nor2_1

* estimated wire loads: 3 fF inside the block, 15 fF on nets that run to the arrays and sampler
cw_gap gap vss 3f
cw_engine_rst_n engine_rst_n vss 3f
cw_vd vd vss 3f
cw_vdl vdl vss 3f
cw_phsd phsd vss 3f
cw_phsbd phsbd vss 3f
cw_clkc clkc vss 10f
cw_done done vss 3f
cw_donen donen vss 3f
cw_d3 d3 vss 3f
cw_d2 d2 vss 3f
cw_d1 d1 vss 3f
cw_d0 d0 vss 3f
cw_y3n y3n vss 3f
cw_y2n y2n vss 3f
cw_y1n y1n vss 3f
cw_below1 below1 vss 3f
cw_below1n below1n vss 3f
cw_below2 below2 vss 3f
cw_below2n below2n vss 3f
cw_below3n below3n vss 3f
cw_keep2 keep2 vss 3f
cw_keep1 keep1 vss 3f
cw_keep0 keep0 vss 3f
cw_set2 set2 vss 3f
cw_set1 set1 vss 3f
cw_set0 set0 vss 3f
cw_y3 y3 vss 15f
cw_y2 y2 vss 15f
cw_y1 y1 vss 15f
cw_y0 y0 vss 15f
cw_code3 code3 vss 15f
cw_code2 code2 vss 15f
cw_code1 code1 vss 15f
cw_code0 code0 vss 15f
cw_s0 s0 vss 10f
cw_s0n s0n vss 10f
cw_s1 s1 vss 10f
cw_s1n s1n vss 10f
cw_s2 s2 vss 10f
cw_s2n s2n vss 10f
cw_trk_a trk_a vss 15f
cw_trkb_a trkb_a vss 15f
cw_trke_a trke_a vss 15f
cw_cmp_a cmp_a vss 15f
cw_dmp_a dmp_a vss 15f
cw_dsw_a dsw_a vss 15f
cw_trk_b trk_b vss 15f
cw_trkb_b trkb_b vss 15f
cw_trke_b trke_b vss 15f
cw_cmp_b cmp_b vss 15f
cw_dmp_b dmp_b vss 15f
cw_dsw_b dsw_b vss 15f
cw_trk_c trk_c vss 15f
cw_trkb_c trkb_c vss 15f
cw_trke_c trke_c vss 15f
cw_cmp_c cmp_c vss 15f
cw_dmp_c dmp_c vss 15f
cw_dsw_c dsw_c vss 15f
.ends luazero_sar_logic
