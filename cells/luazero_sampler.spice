.subckt luazero_sampler busp busn sin sinb vrefp vrefn vcm vcmi sump sumn outp outn y3 y2 y1 y0 phs phsb phse phi phib cal_short rst rstb vdd vdig vss

* input or calibration short
xcalb calb cal_short vdig vss sg13g2_inv_1
xsin sin phsb cal_short vdig vss sg13g2_nor2_1
xsinb sinb sin vdig vss sg13g2_inv_1
xscal scal phsb calb vdig vss sg13g2_nor2_1
xscalb scalb scal vdig vss sg13g2_inv_1
xmcalpn vcm scal busp vss sg13_lv_nmos w=1u l=0.13u  $ mid-rail tg, only has to settle once per clock
xmcalpp vcm scalb busp vdd sg13_lv_pmos w=2u l=0.13u
xmcalnn vcm scal busn vss sg13_lv_nmos w=1u l=0.13u
xmcalnp vcm scalb busn vdd sg13_lv_pmos w=2u l=0.13u
cpar_busp busp vss 20f
cpar_busn busn vss 20f

* sampling capacitors cs, 15 units of 53 ff per side in binary groups, each group one
* capacitor sized to exactly n units
xcsp3 ctp gp3 cap_cmim w=5.9u l=47.571u
xcsp2 ctp gp2 cap_cmim w=5.9u l=23.759u
xcsp1 ctp gp1 cap_cmim w=5.9u l=11.853u
xcsp0 ctp gp0 cap_cmim w=5.9u l=5.9u
xcsn3 ctn gn3 cap_cmim w=5.9u l=47.571u
xcsn2 ctn gn2 cap_cmim w=5.9u l=23.759u
xcsn1 ctn gn1 cap_cmim w=5.9u l=11.853u
xcsn0 ctn gn0 cap_cmim w=5.9u l=5.9u

* integrating capacitors cf, 15 units per side for g = 1
xcfp sump outp cap_cmim w=5.9u l=89.242u
xcfn sumn outn cap_cmim w=5.9u l=89.242u

* estimated wire loads: bottom plate 5 % of the mim, top-plate routing
cpar_gp3 gp3 vss 21.6f
cpar_gn3 gn3 vss 21.6f
cpar_gp2 gp2 vss 10.8f
cpar_gn2 gn2 vss 10.8f
cpar_gp1 gp1 vss 5.4f
cpar_gn1 gn1 vss 5.4f
cpar_gp0 gp0 vss 2.7f
cpar_gn0 gn0 vss 2.7f
cpar_ctp ctp vss 30f
cpar_ctn ctn vss 30f

* bottom plates: input in s, code in i
xap3 ap3 phi y3 vdig vss sg13g2_nand2_1
xan3 an3 phib y3 vdig vss sg13g2_nor2_1
xapb3 apb3 ap3 vdig vss sg13g2_inv_1
xanb3 anb3 an3 vdig vss sg13g2_inv_1
xmspn3 busp phs gp3 vss sg13_lv_nmos w=3u l=0.13u  $ in series with the bootstrap, a few ns at ss_cold
xmspp3 busp phsb gp3 vdd sg13_lv_pmos w=6u l=0.13u
xmsnn3 busn phs gn3 vss sg13_lv_nmos w=3u l=0.13u
xmsnp3 busn phsb gn3 vdd sg13_lv_pmos w=6u l=0.13u
xmrpp3 vrefp ap3 gp3 vdd sg13_lv_pmos w=4u l=0.13u  $ charge transfer settles in a few ns, well inside phase i
xmrpn3 vrefn an3 gp3 vss sg13_lv_nmos w=1.5u l=0.13u
xmrnp3 vrefp anb3 gn3 vdd sg13_lv_pmos w=4u l=0.13u
xmrnn3 vrefn apb3 gn3 vss sg13_lv_nmos w=1.5u l=0.13u

xap2 ap2 phi y2 vdig vss sg13g2_nand2_1
xan2 an2 phib y2 vdig vss sg13g2_nor2_1
xapb2 apb2 ap2 vdig vss sg13g2_inv_1
xanb2 anb2 an2 vdig vss sg13g2_inv_1
xmspn2 busp phs gp2 vss sg13_lv_nmos w=1.5u l=0.13u
xmspp2 busp phsb gp2 vdd sg13_lv_pmos w=3u l=0.13u
xmsnn2 busn phs gn2 vss sg13_lv_nmos w=1.5u l=0.13u
xmsnp2 busn phsb gn2 vdd sg13_lv_pmos w=3u l=0.13u
xmrpp2 vrefp ap2 gp2 vdd sg13_lv_pmos w=2u l=0.13u
xmrpn2 vrefn an2 gp2 vss sg13_lv_nmos w=0.75u l=0.13u
xmrnp2 vrefp anb2 gn2 vdd sg13_lv_pmos w=2u l=0.13u
xmrnn2 vrefn apb2 gn2 vss sg13_lv_nmos w=0.75u l=0.13u

xap1 ap1 phi y1 vdig vss sg13g2_nand2_1
xan1 an1 phib y1 vdig vss sg13g2_nor2_1
xapb1 apb1 ap1 vdig vss sg13g2_inv_1
xanb1 anb1 an1 vdig vss sg13g2_inv_1
xmspn1 busp phs gp1 vss sg13_lv_nmos w=0.75u l=0.13u
xmspp1 busp phsb gp1 vdd sg13_lv_pmos w=1.5u l=0.13u
xmsnn1 busn phs gn1 vss sg13_lv_nmos w=0.75u l=0.13u
xmsnp1 busn phsb gn1 vdd sg13_lv_pmos w=1.5u l=0.13u
xmrpp1 vrefp ap1 gp1 vdd sg13_lv_pmos w=1u l=0.13u
xmrpn1 vrefn an1 gp1 vss sg13_lv_nmos w=0.4u l=0.13u
xmrnp1 vrefp anb1 gn1 vdd sg13_lv_pmos w=1u l=0.13u
xmrnn1 vrefn apb1 gn1 vss sg13_lv_nmos w=0.4u l=0.13u

xap0 ap0 phi y0 vdig vss sg13g2_nand2_1
xan0 an0 phib y0 vdig vss sg13g2_nor2_1
xapb0 apb0 ap0 vdig vss sg13g2_inv_1
xanb0 anb0 an0 vdig vss sg13g2_inv_1
xmspn0 busp phs gp0 vss sg13_lv_nmos w=0.4u l=0.13u
xmspp0 busp phsb gp0 vdd sg13_lv_pmos w=0.8u l=0.13u
xmsnn0 busn phs gn0 vss sg13_lv_nmos w=0.4u l=0.13u
xmsnp0 busn phsb gn0 vdd sg13_lv_pmos w=0.8u l=0.13u
xmrpp0 vrefp ap0 gp0 vdd sg13_lv_pmos w=0.5u l=0.13u
xmrpn0 vrefn an0 gp0 vss sg13_lv_nmos w=0.2u l=0.13u
xmrnp0 vrefp anb0 gn0 vdd sg13_lv_pmos w=0.5u l=0.13u
xmrnn0 vrefn apb0 gn0 vss sg13_lv_nmos w=0.2u l=0.13u

* top plates: vcmi in s, opening first, summing node in i
xmtvp ctp phse vcmi vss sg13_lv_nmos w=2u l=0.13u  $ about 1 kohm at ss_cold
xmtvn ctn phse vcmi vss sg13_lv_nmos w=2u l=0.13u
xmtsp ctp phi sump vss sg13_lv_nmos w=2u l=0.13u  $ pole in the feedback path far above crossover
xmtsn ctn phi sumn vss sg13_lv_nmos w=2u l=0.13u

* integrator reset
xmrsp sump rst vcmi vss sg13_lv_nmos w=1u l=0.13u
xmrsn sumn rst vcmi vss sg13_lv_nmos w=1u l=0.13u
xmron outp rst outn vss sg13_lv_nmos w=2u l=0.13u  $ shorts the output differentially, cmfb holds the common mode
xmrop outp rstb outn vdd sg13_lv_pmos w=4u l=0.13u
.ends luazero_sampler
