.subckt luazero_sampler busp busn sin sinb vrefp vrefn vcm vcmi sump sumn outp outn y3 y2 y1 y0 phs phsb phse phi phib cal_short rst rstb vdd vdig vss

* input switches, off in calibration and reset
* The buses sit on vcm whenever the input switches are off, so the Cs bottom plates sample vcm
* in calibration and reset and the buses have a defined level in phase I. The phase drives the
* pmos next to the output, so that its edges do not lift the floating stack nodes above the
* supply while reset or calibration holds the gate off.
xsin sin rst cal_short phsb vdig vss sg13g2_nor3_1
xsinb sinb sin vdig vss sg13g2_inv_1
xmcalpn vcm sinb busp vss sg13_lv_nmos w=1u l=0.13u  $ mid-rail tg, only has to settle once per clock
xmcalpp vcm sin busp vdd sg13_lv_pmos w=2u l=0.13u
xmcalnn vcm sinb busn vss sg13_lv_nmos w=1u l=0.13u
xmcalnp vcm sin busn vdd sg13_lv_pmos w=2u l=0.13u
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

* local reference rails
* Both rails open in phase S, where every bit is forced to 1, so each gp sits on railp and
* each gn on railn and the two inputs never meet through the rails.
xmrlp railp phs vrefp vdd sg13_lv_pmos w=16u l=0.13u ng=4  $ carries all 15 units, a quarter of the msb switch resistance
xmrln railn phsb vrefn vss sg13_lv_nmos w=6u l=0.13u ng=2
cpar_railp railp vss 10f
cpar_railn railn vss 10f

* bit drive: code in i, 1 in s
xbn3 bn3 y3 phs vdig vss sg13g2_nor2_1
xb3 b3 bn3 vdig vss sg13g2_inv_1
xbn2 bn2 y2 phs vdig vss sg13g2_nor2_1
xb2 b2 bn2 vdig vss sg13g2_inv_1
xbn1 bn1 y1 phs vdig vss sg13g2_nor2_1
xb1 b1 bn1 vdig vss sg13g2_inv_1
xbn0 bn0 y0 phs vdig vss sg13g2_nor2_1
xb0 b0 bn0 vdig vss sg13g2_inv_1
cw_bn3 bn3 vss 3f
cw_bn2 bn2 vss 3f
cw_bn1 bn1 vss 3f
cw_bn0 bn0 vss 3f
cw_b3 b3 vss 3f
cw_b2 b2 vss 3f
cw_b1 b1 vss 3f
cw_b0 b0 vss 3f

* bottom plates: input in s
xmspn3 busp phs gp3 vss sg13_lv_nmos w=3u l=0.13u  $ in series with the bootstrap, a few ns at ss_cold
xmspp3 busp phsb gp3 vdd sg13_lv_pmos w=6u l=0.13u
xmsnn3 busn phs gn3 vss sg13_lv_nmos w=3u l=0.13u
xmsnp3 busn phsb gn3 vdd sg13_lv_pmos w=6u l=0.13u
xmspn2 busp phs gp2 vss sg13_lv_nmos w=1.5u l=0.13u
xmspp2 busp phsb gp2 vdd sg13_lv_pmos w=3u l=0.13u
xmsnn2 busn phs gn2 vss sg13_lv_nmos w=1.5u l=0.13u
xmsnp2 busn phsb gn2 vdd sg13_lv_pmos w=3u l=0.13u
xmspn1 busp phs gp1 vss sg13_lv_nmos w=0.75u l=0.13u
xmspp1 busp phsb gp1 vdd sg13_lv_pmos w=1.5u l=0.13u
xmsnn1 busn phs gn1 vss sg13_lv_nmos w=0.75u l=0.13u
xmsnp1 busn phsb gn1 vdd sg13_lv_pmos w=1.5u l=0.13u
xmspn0 busp phs gp0 vss sg13_lv_nmos w=0.4u l=0.13u
xmspp0 busp phsb gp0 vdd sg13_lv_pmos w=0.8u l=0.13u
xmsnn0 busn phs gn0 vss sg13_lv_nmos w=0.4u l=0.13u
xmsnp0 busn phsb gn0 vdd sg13_lv_pmos w=0.8u l=0.13u

* bottom plates: references
xmrpp3 gp3 bn3 railp vdd sg13_lv_pmos w=4u l=0.13u  $ charge transfer settles in a few ns, well inside phase i
xmrpn3 gp3 bn3 railn vss sg13_lv_nmos w=1.5u l=0.13u
xmrnp3 gn3 b3 railp vdd sg13_lv_pmos w=4u l=0.13u
xmrnn3 gn3 b3 railn vss sg13_lv_nmos w=1.5u l=0.13u
xmrpp2 gp2 bn2 railp vdd sg13_lv_pmos w=2u l=0.13u
xmrpn2 gp2 bn2 railn vss sg13_lv_nmos w=0.75u l=0.13u
xmrnp2 gn2 b2 railp vdd sg13_lv_pmos w=2u l=0.13u
xmrnn2 gn2 b2 railn vss sg13_lv_nmos w=0.75u l=0.13u
xmrpp1 gp1 bn1 railp vdd sg13_lv_pmos w=1u l=0.13u
xmrpn1 gp1 bn1 railn vss sg13_lv_nmos w=0.4u l=0.13u
xmrnp1 gn1 b1 railp vdd sg13_lv_pmos w=1u l=0.13u
xmrnn1 gn1 b1 railn vss sg13_lv_nmos w=0.4u l=0.13u
xmrpp0 gp0 bn0 railp vdd sg13_lv_pmos w=0.5u l=0.13u
xmrpn0 gp0 bn0 railn vss sg13_lv_nmos w=0.2u l=0.13u
xmrnp0 gn0 b0 railp vdd sg13_lv_pmos w=0.5u l=0.13u
xmrnn0 gn0 b0 railn vss sg13_lv_nmos w=0.2u l=0.13u

* top plates: vcmi in s, opening first, summing node in i
xmtvp ctp phse vcmi vss sg13_lv_nmos w=2u l=0.13u  $ about 1 kohm at ss_cold
xmtvn ctn phse vcmi vss sg13_lv_nmos w=2u l=0.13u
xmtsp ctp phi sump vss sg13_lv_nmos w=2u l=0.13u  $ pole in the feedback path far above crossover
xmtsn ctn phi sumn vss sg13_lv_nmos w=2u l=0.13u

* integrator reset
* An nmos at mid-rail has about 0.48 V of gate drive at ss_cold, so the outputs are pulled to
* vcm by pmos switches with their wells on vcm, which lowers the threshold.
xmrsp sump rst vcmi vss sg13_lv_nmos w=1u l=0.13u
xmrsn sumn rst vcmi vss sg13_lv_nmos w=1u l=0.13u
xmrop outp rstb vcm vcm sg13_lv_pmos w=32u l=0.13u ng=8  $ sinks the 13 ua the output stage pushes at ss_cold within 8 mv of vcm
xmron outn rstb vcm vcm sg13_lv_pmos w=32u l=0.13u ng=8
.ends luazero_sampler
