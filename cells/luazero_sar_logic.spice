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
xerst erst engine_rst_n vdig vss sg13g2_inv_1 $ high-going reset for the slave latches

* comparator clock
* One delay gates both edges of clkc: after valid rises it lets the register capture before
* the comparator resets, and after valid falls it leaves the dac time to settle.
xvd vd valid vdig vss sg13g2_dlygate4sd3_1
xvdb vdb vd vdig vss sg13g2_inv_2 $ complement clock of the register; drives 20 switch gates
xclkc clkc phsb done vd rst vdig vss sg13g2_nor4_1

* flip-flops and latches
* The register is drawn here from transistors because each kit flip-flop costs 34 model
* instances in every simulation and each kit latch 20. A flip-flop here is 20 and a latch 10.
* Every stored node has a keeper, and the master's nand with rst_n agrees with the slave's nor
* with rst in reset (Q low, QN high). One inverter gives the whole register its clock
* complement.

* array roles, advanced at the end of phase I: s0, s1, s2 one-hot
* flip-flop ra, s0 to s1
xra_mip ra_ma phib s0 vdig sg13_lv_pmos w=0.42u l=0.13u $ input switch, one gate load
xra_min ra_ma phi s0 vss sg13_lv_nmos w=0.42u l=0.13u
xra_mgp1 ra_mab ra_ma vdig vdig sg13_lv_pmos w=0.84u l=0.13u $ nand with reset, drives the slave switch
xra_mgp2 ra_mab rst_n vdig vdig sg13_lv_pmos w=0.84u l=0.13u
xra_mgn1 ra_mab ra_ma ra_mn vss sg13_lv_nmos w=0.74u l=0.13u
xra_mgn2 ra_mn rst_n vss vss sg13_lv_nmos w=0.74u l=0.13u
xra_mfp ra_mf ra_mab vdig vdig sg13_lv_pmos w=0.42u l=0.13u $ keeper, minimum
xra_mfn ra_mf ra_mab vss vss sg13_lv_nmos w=0.42u l=0.13u
xra_mkp ra_ma phi ra_mf vdig sg13_lv_pmos w=0.42u l=0.13u $ keeper switch, minimum
xra_mkn ra_ma phib ra_mf vss sg13_lv_nmos w=0.42u l=0.13u
xra_sip ra_sa phi ra_mab vdig sg13_lv_pmos w=0.42u l=0.13u $ input switch, one gate load
xra_sin ra_sa phib ra_mab vss sg13_lv_nmos w=0.42u l=0.13u
xra_sgp1 ra_sp rst vdig vdig sg13_lv_pmos w=1.12u l=0.13u $ nor with reset, drives the logic
xra_sgp2 s1 ra_sa ra_sp vdig sg13_lv_pmos w=1.12u l=0.13u
xra_sgn1 s1 ra_sa vss vss sg13_lv_nmos w=0.74u l=0.13u
xra_sgn2 s1 rst vss vss sg13_lv_nmos w=0.74u l=0.13u
xra_sfp s1n s1 vdig vdig sg13_lv_pmos w=1.12u l=0.13u $ keeper, drives s1n into the logic
xra_sfn s1n s1 vss vss sg13_lv_nmos w=0.74u l=0.13u
xra_skp ra_sa phib s1n vdig sg13_lv_pmos w=0.42u l=0.13u $ keeper switch, minimum
xra_skn ra_sa phi s1n vss sg13_lv_nmos w=0.42u l=0.13u

* flip-flop rb, s1 to s2
xrb_mip rb_ma phib s1 vdig sg13_lv_pmos w=0.42u l=0.13u $ input switch, one gate load
xrb_min rb_ma phi s1 vss sg13_lv_nmos w=0.42u l=0.13u
xrb_mgp1 rb_mab rb_ma vdig vdig sg13_lv_pmos w=0.84u l=0.13u $ nand with reset, drives the slave switch
xrb_mgp2 rb_mab rst_n vdig vdig sg13_lv_pmos w=0.84u l=0.13u
xrb_mgn1 rb_mab rb_ma rb_mn vss sg13_lv_nmos w=0.74u l=0.13u
xrb_mgn2 rb_mn rst_n vss vss sg13_lv_nmos w=0.74u l=0.13u
xrb_mfp rb_mf rb_mab vdig vdig sg13_lv_pmos w=0.42u l=0.13u $ keeper, minimum
xrb_mfn rb_mf rb_mab vss vss sg13_lv_nmos w=0.42u l=0.13u
xrb_mkp rb_ma phi rb_mf vdig sg13_lv_pmos w=0.42u l=0.13u $ keeper switch, minimum
xrb_mkn rb_ma phib rb_mf vss sg13_lv_nmos w=0.42u l=0.13u
xrb_sip rb_sa phi rb_mab vdig sg13_lv_pmos w=0.42u l=0.13u $ input switch, one gate load
xrb_sin rb_sa phib rb_mab vss sg13_lv_nmos w=0.42u l=0.13u
xrb_sgp1 rb_sp rst vdig vdig sg13_lv_pmos w=1.12u l=0.13u $ nor with reset, drives the logic
xrb_sgp2 s2 rb_sa rb_sp vdig sg13_lv_pmos w=1.12u l=0.13u
xrb_sgn1 s2 rb_sa vss vss sg13_lv_nmos w=0.74u l=0.13u
xrb_sgn2 s2 rst vss vss sg13_lv_nmos w=0.74u l=0.13u
xrb_sfp s2n s2 vdig vdig sg13_lv_pmos w=1.12u l=0.13u $ keeper, drives s2n into the logic
xrb_sfn s2n s2 vss vss sg13_lv_nmos w=0.74u l=0.13u
xrb_skp rb_sa phib s2n vdig sg13_lv_pmos w=0.42u l=0.13u $ keeper switch, minimum
xrb_skn rb_sa phi s2n vss sg13_lv_nmos w=0.42u l=0.13u

xs0 s0 s1 s2 vdig vss sg13g2_nor2_1
xs0n s0n s0 vdig vss sg13g2_inv_1

* successive approximation register
* The register reads the dac code directly: decided bits, the trial bit, zeros, then a marker
* that sets done. Each capture gives the trial bit the decision and sets the bit below it.
* At a capture exactly one comparator output is high, so outp stands for the inverse of outn.
* flip-flop r3, d3 to y3n
xr3_mip r3_ma vd d3 vdig sg13_lv_pmos w=0.42u l=0.13u $ input switch, one gate load
xr3_min r3_ma vdb d3 vss sg13_lv_nmos w=0.42u l=0.13u
xr3_mgp1 r3_mab r3_ma vdig vdig sg13_lv_pmos w=0.84u l=0.13u $ nand with reset, drives the slave switch
xr3_mgp2 r3_mab engine_rst_n vdig vdig sg13_lv_pmos w=0.84u l=0.13u
xr3_mgn1 r3_mab r3_ma r3_mn vss sg13_lv_nmos w=0.74u l=0.13u
xr3_mgn2 r3_mn engine_rst_n vss vss sg13_lv_nmos w=0.74u l=0.13u
xr3_mfp r3_mf r3_mab vdig vdig sg13_lv_pmos w=0.42u l=0.13u $ keeper, minimum
xr3_mfn r3_mf r3_mab vss vss sg13_lv_nmos w=0.42u l=0.13u
xr3_mkp r3_ma vdb r3_mf vdig sg13_lv_pmos w=0.42u l=0.13u $ keeper switch, minimum
xr3_mkn r3_ma vd r3_mf vss sg13_lv_nmos w=0.42u l=0.13u
xr3_sip r3_sa vdb r3_mab vdig sg13_lv_pmos w=0.42u l=0.13u $ input switch, one gate load
xr3_sin r3_sa vd r3_mab vss sg13_lv_nmos w=0.42u l=0.13u
xr3_sgp1 r3_sp erst vdig vdig sg13_lv_pmos w=1.12u l=0.13u $ nor with reset, drives the logic
xr3_sgp2 y3n r3_sa r3_sp vdig sg13_lv_pmos w=1.12u l=0.13u
xr3_sgn1 y3n r3_sa vss vss sg13_lv_nmos w=0.74u l=0.13u
xr3_sgn2 y3n erst vss vss sg13_lv_nmos w=0.74u l=0.13u
xr3_sfp y3 y3n vdig vdig sg13_lv_pmos w=1.68u l=0.13u $ keeper, drives the long y3 net
xr3_sfn y3 y3n vss vss sg13_lv_nmos w=1u l=0.13u
xr3_skp r3_sa vd y3 vdig sg13_lv_pmos w=0.42u l=0.13u $ keeper switch, minimum
xr3_skn r3_sa vdb y3 vss sg13_lv_nmos w=0.42u l=0.13u

* flip-flop r2, d2 to y2
xr2_mip r2_ma vd d2 vdig sg13_lv_pmos w=0.42u l=0.13u $ input switch, one gate load
xr2_min r2_ma vdb d2 vss sg13_lv_nmos w=0.42u l=0.13u
xr2_mgp1 r2_mab r2_ma vdig vdig sg13_lv_pmos w=0.84u l=0.13u $ nand with reset, drives the slave switch
xr2_mgp2 r2_mab engine_rst_n vdig vdig sg13_lv_pmos w=0.84u l=0.13u
xr2_mgn1 r2_mab r2_ma r2_mn vss sg13_lv_nmos w=0.74u l=0.13u
xr2_mgn2 r2_mn engine_rst_n vss vss sg13_lv_nmos w=0.74u l=0.13u
xr2_mfp r2_mf r2_mab vdig vdig sg13_lv_pmos w=0.42u l=0.13u $ keeper, minimum
xr2_mfn r2_mf r2_mab vss vss sg13_lv_nmos w=0.42u l=0.13u
xr2_mkp r2_ma vdb r2_mf vdig sg13_lv_pmos w=0.42u l=0.13u $ keeper switch, minimum
xr2_mkn r2_ma vd r2_mf vss sg13_lv_nmos w=0.42u l=0.13u
xr2_sip r2_sa vdb r2_mab vdig sg13_lv_pmos w=0.42u l=0.13u $ input switch, one gate load
xr2_sin r2_sa vd r2_mab vss sg13_lv_nmos w=0.42u l=0.13u
xr2_sgp1 r2_sp erst vdig vdig sg13_lv_pmos w=2.24u l=0.13u $ nor with reset, drives the long y2 net
xr2_sgp2 y2 r2_sa r2_sp vdig sg13_lv_pmos w=2.24u l=0.13u
xr2_sgn1 y2 r2_sa vss vss sg13_lv_nmos w=1u l=0.13u
xr2_sgn2 y2 erst vss vss sg13_lv_nmos w=1u l=0.13u
xr2_sfp y2n y2 vdig vdig sg13_lv_pmos w=1.12u l=0.13u $ keeper, drives y2n into the logic
xr2_sfn y2n y2 vss vss sg13_lv_nmos w=0.74u l=0.13u
xr2_skp r2_sa vd y2n vdig sg13_lv_pmos w=0.42u l=0.13u $ keeper switch, minimum
xr2_skn r2_sa vdb y2n vss sg13_lv_nmos w=0.42u l=0.13u

* flip-flop r1, d1 to y1
xr1_mip r1_ma vd d1 vdig sg13_lv_pmos w=0.42u l=0.13u $ input switch, one gate load
xr1_min r1_ma vdb d1 vss sg13_lv_nmos w=0.42u l=0.13u
xr1_mgp1 r1_mab r1_ma vdig vdig sg13_lv_pmos w=0.84u l=0.13u $ nand with reset, drives the slave switch
xr1_mgp2 r1_mab engine_rst_n vdig vdig sg13_lv_pmos w=0.84u l=0.13u
xr1_mgn1 r1_mab r1_ma r1_mn vss sg13_lv_nmos w=0.74u l=0.13u
xr1_mgn2 r1_mn engine_rst_n vss vss sg13_lv_nmos w=0.74u l=0.13u
xr1_mfp r1_mf r1_mab vdig vdig sg13_lv_pmos w=0.42u l=0.13u $ keeper, minimum
xr1_mfn r1_mf r1_mab vss vss sg13_lv_nmos w=0.42u l=0.13u
xr1_mkp r1_ma vdb r1_mf vdig sg13_lv_pmos w=0.42u l=0.13u $ keeper switch, minimum
xr1_mkn r1_ma vd r1_mf vss sg13_lv_nmos w=0.42u l=0.13u
xr1_sip r1_sa vdb r1_mab vdig sg13_lv_pmos w=0.42u l=0.13u $ input switch, one gate load
xr1_sin r1_sa vd r1_mab vss sg13_lv_nmos w=0.42u l=0.13u
xr1_sgp1 r1_sp erst vdig vdig sg13_lv_pmos w=2.24u l=0.13u $ nor with reset, drives the long y1 net
xr1_sgp2 y1 r1_sa r1_sp vdig sg13_lv_pmos w=2.24u l=0.13u
xr1_sgn1 y1 r1_sa vss vss sg13_lv_nmos w=1u l=0.13u
xr1_sgn2 y1 erst vss vss sg13_lv_nmos w=1u l=0.13u
xr1_sfp y1n y1 vdig vdig sg13_lv_pmos w=1.12u l=0.13u $ keeper, drives y1n into the logic
xr1_sfn y1n y1 vss vss sg13_lv_nmos w=0.74u l=0.13u
xr1_skp r1_sa vd y1n vdig sg13_lv_pmos w=0.42u l=0.13u $ keeper switch, minimum
xr1_skn r1_sa vdb y1n vss sg13_lv_nmos w=0.42u l=0.13u

* flip-flop r0, d0 to y0
xr0_mip r0_ma vd d0 vdig sg13_lv_pmos w=0.42u l=0.13u $ input switch, one gate load
xr0_min r0_ma vdb d0 vss sg13_lv_nmos w=0.42u l=0.13u
xr0_mgp1 r0_mab r0_ma vdig vdig sg13_lv_pmos w=0.84u l=0.13u $ nand with reset, drives the slave switch
xr0_mgp2 r0_mab engine_rst_n vdig vdig sg13_lv_pmos w=0.84u l=0.13u
xr0_mgn1 r0_mab r0_ma r0_mn vss sg13_lv_nmos w=0.74u l=0.13u
xr0_mgn2 r0_mn engine_rst_n vss vss sg13_lv_nmos w=0.74u l=0.13u
xr0_mfp r0_mf r0_mab vdig vdig sg13_lv_pmos w=0.42u l=0.13u $ keeper, minimum
xr0_mfn r0_mf r0_mab vss vss sg13_lv_nmos w=0.42u l=0.13u
xr0_mkp r0_ma vdb r0_mf vdig sg13_lv_pmos w=0.42u l=0.13u $ keeper switch, minimum
xr0_mkn r0_ma vd r0_mf vss sg13_lv_nmos w=0.42u l=0.13u
xr0_sip r0_sa vdb r0_mab vdig sg13_lv_pmos w=0.42u l=0.13u $ input switch, one gate load
xr0_sin r0_sa vd r0_mab vss sg13_lv_nmos w=0.42u l=0.13u
xr0_sgp1 r0_sp erst vdig vdig sg13_lv_pmos w=2.24u l=0.13u $ nor with reset, drives the long y0 net
xr0_sgp2 y0 r0_sa r0_sp vdig sg13_lv_pmos w=2.24u l=0.13u
xr0_sgn1 y0 r0_sa vss vss sg13_lv_nmos w=1u l=0.13u
xr0_sgn2 y0 erst vss vss sg13_lv_nmos w=1u l=0.13u
xr0_sfp r0_qn y0 vdig vdig sg13_lv_pmos w=1.12u l=0.13u $ keeper, drives r0_qn into the logic
xr0_sfn r0_qn y0 vss vss sg13_lv_nmos w=0.74u l=0.13u
xr0_skp r0_sa vd r0_qn vdig sg13_lv_pmos w=0.42u l=0.13u $ keeper switch, minimum
xr0_skn r0_sa vdb r0_qn vss sg13_lv_nmos w=0.42u l=0.13u

* flip-flop mk, below1 to done
xmk_mip mk_ma vd below1 vdig sg13_lv_pmos w=0.42u l=0.13u $ input switch, one gate load
xmk_min mk_ma vdb below1 vss sg13_lv_nmos w=0.42u l=0.13u
xmk_mgp1 mk_mab mk_ma vdig vdig sg13_lv_pmos w=0.84u l=0.13u $ nand with reset, drives the slave switch
xmk_mgp2 mk_mab engine_rst_n vdig vdig sg13_lv_pmos w=0.84u l=0.13u
xmk_mgn1 mk_mab mk_ma mk_mn vss sg13_lv_nmos w=0.74u l=0.13u
xmk_mgn2 mk_mn engine_rst_n vss vss sg13_lv_nmos w=0.74u l=0.13u
xmk_mfp mk_mf mk_mab vdig vdig sg13_lv_pmos w=0.42u l=0.13u $ keeper, minimum
xmk_mfn mk_mf mk_mab vss vss sg13_lv_nmos w=0.42u l=0.13u
xmk_mkp mk_ma vdb mk_mf vdig sg13_lv_pmos w=0.42u l=0.13u $ keeper switch, minimum
xmk_mkn mk_ma vd mk_mf vss sg13_lv_nmos w=0.42u l=0.13u
xmk_sip mk_sa vdb mk_mab vdig sg13_lv_pmos w=0.42u l=0.13u $ input switch, one gate load
xmk_sin mk_sa vd mk_mab vss sg13_lv_nmos w=0.42u l=0.13u
xmk_sgp1 mk_sp erst vdig vdig sg13_lv_pmos w=1.12u l=0.13u $ nor with reset, drives the logic
xmk_sgp2 done mk_sa mk_sp vdig sg13_lv_pmos w=1.12u l=0.13u
xmk_sgn1 done mk_sa vss vss sg13_lv_nmos w=0.74u l=0.13u
xmk_sgn2 done erst vss vss sg13_lv_nmos w=0.74u l=0.13u
xmk_sfp donen done vdig vdig sg13_lv_pmos w=1.12u l=0.13u $ keeper, drives donen into the logic
xmk_sfn donen done vss vss sg13_lv_nmos w=0.74u l=0.13u
xmk_skp mk_sa vd donen vdig sg13_lv_pmos w=0.42u l=0.13u $ keeper switch, minimum
xmk_skn mk_sa vdb donen vss sg13_lv_nmos w=0.42u l=0.13u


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
* latch c3, y3 to code3
xc3_ip c3_la phib y3 vdig sg13_lv_pmos w=0.42u l=0.13u $ input switch, one gate load
xc3_in c3_la phi y3 vss sg13_lv_nmos w=0.42u l=0.13u
xc3_gp1 c3_lab c3_la vdig vdig sg13_lv_pmos w=0.84u l=0.13u $ nand with reset
xc3_gp2 c3_lab rst_n vdig vdig sg13_lv_pmos w=0.84u l=0.13u
xc3_gn1 c3_lab c3_la c3_ln vss sg13_lv_nmos w=0.74u l=0.13u
xc3_gn2 c3_ln rst_n vss vss sg13_lv_nmos w=0.74u l=0.13u
xc3_op code3 c3_lab vdig vdig sg13_lv_pmos w=1.68u l=0.13u $ drives the long code3 net
xc3_on code3 c3_lab vss vss sg13_lv_nmos w=1u l=0.13u
xc3_kp c3_la phi code3 vdig sg13_lv_pmos w=0.42u l=0.13u $ keeper switch, minimum
xc3_kn c3_la phib code3 vss sg13_lv_nmos w=0.42u l=0.13u

* latch c2, y2 to code2
xc2_ip c2_la phib y2 vdig sg13_lv_pmos w=0.42u l=0.13u $ input switch, one gate load
xc2_in c2_la phi y2 vss sg13_lv_nmos w=0.42u l=0.13u
xc2_gp1 c2_lab c2_la vdig vdig sg13_lv_pmos w=0.84u l=0.13u $ nand with reset
xc2_gp2 c2_lab rst_n vdig vdig sg13_lv_pmos w=0.84u l=0.13u
xc2_gn1 c2_lab c2_la c2_ln vss sg13_lv_nmos w=0.74u l=0.13u
xc2_gn2 c2_ln rst_n vss vss sg13_lv_nmos w=0.74u l=0.13u
xc2_op code2 c2_lab vdig vdig sg13_lv_pmos w=1.68u l=0.13u $ drives the long code2 net
xc2_on code2 c2_lab vss vss sg13_lv_nmos w=1u l=0.13u
xc2_kp c2_la phi code2 vdig sg13_lv_pmos w=0.42u l=0.13u $ keeper switch, minimum
xc2_kn c2_la phib code2 vss sg13_lv_nmos w=0.42u l=0.13u

* latch c1, y1 to code1
xc1_ip c1_la phib y1 vdig sg13_lv_pmos w=0.42u l=0.13u $ input switch, one gate load
xc1_in c1_la phi y1 vss sg13_lv_nmos w=0.42u l=0.13u
xc1_gp1 c1_lab c1_la vdig vdig sg13_lv_pmos w=0.84u l=0.13u $ nand with reset
xc1_gp2 c1_lab rst_n vdig vdig sg13_lv_pmos w=0.84u l=0.13u
xc1_gn1 c1_lab c1_la c1_ln vss sg13_lv_nmos w=0.74u l=0.13u
xc1_gn2 c1_ln rst_n vss vss sg13_lv_nmos w=0.74u l=0.13u
xc1_op code1 c1_lab vdig vdig sg13_lv_pmos w=1.68u l=0.13u $ drives the long code1 net
xc1_on code1 c1_lab vss vss sg13_lv_nmos w=1u l=0.13u
xc1_kp c1_la phi code1 vdig sg13_lv_pmos w=0.42u l=0.13u $ keeper switch, minimum
xc1_kn c1_la phib code1 vss sg13_lv_nmos w=0.42u l=0.13u

* latch c0, y0 to code0
xc0_ip c0_la phib y0 vdig sg13_lv_pmos w=0.42u l=0.13u $ input switch, one gate load
xc0_in c0_la phi y0 vss sg13_lv_nmos w=0.42u l=0.13u
xc0_gp1 c0_lab c0_la vdig vdig sg13_lv_pmos w=0.84u l=0.13u $ nand with reset
xc0_gp2 c0_lab rst_n vdig vdig sg13_lv_pmos w=0.84u l=0.13u
xc0_gn1 c0_lab c0_la c0_ln vss sg13_lv_nmos w=0.74u l=0.13u
xc0_gn2 c0_ln rst_n vss vss sg13_lv_nmos w=0.74u l=0.13u
xc0_op code0 c0_lab vdig vdig sg13_lv_pmos w=1.68u l=0.13u $ drives the long code0 net
xc0_on code0 c0_lab vss vss sg13_lv_nmos w=1u l=0.13u
xc0_kp c0_la phi code0 vdig sg13_lv_pmos w=0.42u l=0.13u $ keeper switch, minimum
xc0_kn c0_la phib code0 vss sg13_lv_nmos w=0.42u l=0.13u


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
cw_vdb vdb vss 3f
cw_erst erst vss 3f
cw_ra_ma ra_ma vss 1f
cw_ra_mab ra_mab vss 1f
cw_ra_mf ra_mf vss 1f
cw_ra_sa ra_sa vss 1f
cw_rb_ma rb_ma vss 1f
cw_rb_mab rb_mab vss 1f
cw_rb_mf rb_mf vss 1f
cw_rb_sa rb_sa vss 1f
cw_r3_ma r3_ma vss 1f
cw_r3_mab r3_mab vss 1f
cw_r3_mf r3_mf vss 1f
cw_r3_sa r3_sa vss 1f
cw_r2_ma r2_ma vss 1f
cw_r2_mab r2_mab vss 1f
cw_r2_mf r2_mf vss 1f
cw_r2_sa r2_sa vss 1f
cw_r1_ma r1_ma vss 1f
cw_r1_mab r1_mab vss 1f
cw_r1_mf r1_mf vss 1f
cw_r1_sa r1_sa vss 1f
cw_r0_ma r0_ma vss 1f
cw_r0_mab r0_mab vss 1f
cw_r0_mf r0_mf vss 1f
cw_r0_sa r0_sa vss 1f
cw_mk_ma mk_ma vss 1f
cw_mk_mab mk_mab vss 1f
cw_mk_mf mk_mf vss 1f
cw_mk_sa mk_sa vss 1f
cw_c3_la c3_la vss 1f
cw_c3_lab c3_lab vss 1f
cw_c2_la c2_la vss 1f
cw_c2_lab c2_lab vss 1f
cw_c1_la c1_la vss 1f
cw_c1_lab c1_lab vss 1f
cw_c0_la c0_la vss 1f
cw_c0_lab c0_lab vss 1f
.ends luazero_sar_logic
