.subckt luazero_sar_array cinp cinn outp outn sump sumn y3 y2 y1 y0 c3 c2 c1 c0 x xn trk trkb trke cmp dmp dsw rst
+ vrefp vrefn vcmi vdd vdig vss

* binary groups of 53 fF units; each group is one capacitor whose length makes it exactly n
* units with the perimeter term, and whose mismatch scales with its area as n units would
xcgp3 topp gp3 cap_cmim w=5.9u l=47.571u
xcgp2 topp gp2 cap_cmim w=5.9u l=23.759u
xcgp1 topp gp1 cap_cmim w=5.9u l=11.853u
xcgp0 topp gp0 cap_cmim w=5.9u l=5.9u
xcgn3 topn gn3 cap_cmim w=5.9u l=47.571u
xcgn2 topn gn2 cap_cmim w=5.9u l=23.759u
xcgn1 topn gn1 cap_cmim w=5.9u l=11.853u
xcgn0 topn gn0 cap_cmim w=5.9u l=5.9u

* estimated wire loads: bottom plate 5 % of the mim, top-plate and rail routing
cpar_gp3 gp3 vss 21.6f
cpar_gn3 gn3 vss 21.6f
cpar_gp2 gp2 vss 10.8f
cpar_gn2 gn2 vss 10.8f
cpar_gp1 gp1 vss 5.4f
cpar_gn1 gn1 vss 5.4f
cpar_gp0 gp0 vss 2.7f
cpar_gn0 gn0 vss 2.7f
cpar_topp topp vss 30f
cpar_topn topn vss 30f
cpar_railp railp vss 10f
cpar_railn railn vss 10f

* local reference rails
* Both rails open while the array tracks, and every bit is forced to 1 then, so each gp sits
* on railp and each gn on railn and the two outputs never meet through the rails.
* railp is two pmos in series: trk opens it at once when tracking starts, and trkd, an
* inverter behind trkb, closes it only after the pmos halves of the track switches are off.
xmrlp railp trk rlp vdd sg13_lv_pmos w=32u l=0.13u ng=8  $ two in series keep half the msb switch resistance
xmrlq rlp trkd vrefp vdd sg13_lv_pmos w=32u l=0.13u ng=8
xmrln railn trkb vrefn vss sg13_lv_nmos w=18u l=0.13u ng=6  $ in series with every group, half the msb switch resistance; 3x with the nmos ref switches
xtrkd trkd trkb vdig vss sg13g2_inv_2
cw_trkd trkd vss 3f

* bit select: code when the array holds for its swapped dump, live register otherwise
xsel3 bn3 x c3 xn y3 trk vdig vss sg13g2_a221oi_1
xsel2 bn2 x c2 xn y2 trk vdig vss sg13g2_a221oi_1
xsel1 bn1 x c1 xn y1 trk vdig vss sg13g2_a221oi_1
xsel0 bn0 x c0 xn y0 trk vdig vss sg13g2_a221oi_1
xinv3 b3 bn3 vdig vss sg13g2_inv_1
xinv2 b2 bn2 vdig vss sg13g2_inv_1
xinv1 b1 bn1 vdig vss sg13g2_inv_1
xinv0 b0 bn0 vdig vss sg13g2_inv_1
cw_bn3 bn3 vss 3f
cw_bn2 bn2 vss 3f
cw_bn1 bn1 vss 3f
cw_bn0 bn0 vss 3f
cw_b3 b3 vss 3f
cw_b2 b2 vss 3f
cw_b1 b1 vss 3f
cw_b0 b0 vss 3f

* bottom plates: tracking
xmtpn3 outp trk gp3 vss sg13_lv_nmos w=3u l=0.13u  $ track tg: mid-rail at ss_cold still tracks within 150 ns
xmtpp3 outp trkb gp3 vdd sg13_lv_pmos w=6u l=0.13u
xmtnn3 outn trk gn3 vss sg13_lv_nmos w=3u l=0.13u
xmtnp3 outn trkb gn3 vdd sg13_lv_pmos w=6u l=0.13u
xmtpn2 outp trk gp2 vss sg13_lv_nmos w=1.5u l=0.13u
xmtpp2 outp trkb gp2 vdd sg13_lv_pmos w=3u l=0.13u
xmtnn2 outn trk gn2 vss sg13_lv_nmos w=1.5u l=0.13u
xmtnp2 outn trkb gn2 vdd sg13_lv_pmos w=3u l=0.13u
xmtpn1 outp trk gp1 vss sg13_lv_nmos w=0.75u l=0.13u
xmtpp1 outp trkb gp1 vdd sg13_lv_pmos w=1.5u l=0.13u
xmtnn1 outn trk gn1 vss sg13_lv_nmos w=0.75u l=0.13u
xmtnp1 outn trkb gn1 vdd sg13_lv_pmos w=1.5u l=0.13u
xmtpn0 outp trk gp0 vss sg13_lv_nmos w=0.4u l=0.13u
xmtpp0 outp trkb gp0 vdd sg13_lv_pmos w=0.8u l=0.13u
xmtnn0 outn trk gn0 vss sg13_lv_nmos w=0.4u l=0.13u
xmtnp0 outn trkb gn0 vdd sg13_lv_pmos w=0.8u l=0.13u

* bottom plates: references
xmrpp3 gp3 bn3 railp vdd sg13_lv_pmos w=8u l=0.13u  $ ref switches settle a group within about 2 ns at ss_cold
xmrpn3 gp3 bn3 railn vss sg13_lv_nmos w=9u l=0.13u ng=3  $ 3x: at 3 um, with its source on vrefn, an msb step took 4 ns at ss_cold
xmrnp3 gn3 b3 railp vdd sg13_lv_pmos w=8u l=0.13u
xmrnn3 gn3 b3 railn vss sg13_lv_nmos w=9u l=0.13u ng=3  $ 3x, as xmrpn3
xmrpp2 gp2 bn2 railp vdd sg13_lv_pmos w=4u l=0.13u
xmrpn2 gp2 bn2 railn vss sg13_lv_nmos w=4.5u l=0.13u ng=2  $ 3x, as xmrpn3
xmrnp2 gn2 b2 railp vdd sg13_lv_pmos w=4u l=0.13u
xmrnn2 gn2 b2 railn vss sg13_lv_nmos w=4.5u l=0.13u ng=2  $ 3x, as xmrpn3
xmrpp1 gp1 bn1 railp vdd sg13_lv_pmos w=2u l=0.13u
xmrpn1 gp1 bn1 railn vss sg13_lv_nmos w=2.25u l=0.13u  $ 3x, as xmrpn3
xmrnp1 gn1 b1 railp vdd sg13_lv_pmos w=2u l=0.13u
xmrnn1 gn1 b1 railn vss sg13_lv_nmos w=2.25u l=0.13u  $ 3x, as xmrpn3
xmrpp0 gp0 bn0 railp vdd sg13_lv_pmos w=1u l=0.13u
xmrpn0 gp0 bn0 railn vss sg13_lv_nmos w=1.2u l=0.13u  $ 3x, as xmrpn3
xmrnp0 gn0 b0 railp vdd sg13_lv_pmos w=1u l=0.13u
xmrnn0 gn0 b0 railn vss sg13_lv_nmos w=1.2u l=0.13u  $ 3x, as xmrpn3

* top plates, all nmos because vcmi is low
xmvp topp trke vcmi vss sg13_lv_nmos w=2u l=0.13u  $ about 1 kohm at ss_cold, 2 ns on 0.8 pf
xmvn topn trke vcmi vss sg13_lv_nmos w=2u l=0.13u
xmcp topp cmp cinp vss sg13_lv_nmos w=2u l=0.13u  $ 4x: at 0.5 um cin lagged the top plates by about 1 ns at ss_cold
xmcn topn cmp cinn vss sg13_lv_nmos w=2u l=0.13u  $ 4x, as xmcp
xmdp topp dmp sump vss sg13_lv_nmos w=2u l=0.13u  $ pole in the feedback path far above crossover
xmdn topn dmp sumn vss sg13_lv_nmos w=2u l=0.13u
xmsp topp dsw sumn vss sg13_lv_nmos w=2u l=0.13u
xmsn topn dsw sump vss sg13_lv_nmos w=2u l=0.13u
xmzp topp rst vcmi vss sg13_lv_nmos w=0.5u l=0.13u  $ reset only, the plates are idle then
xmzn topn rst vcmi vss sg13_lv_nmos w=0.5u l=0.13u
.ends luazero_sar_array
