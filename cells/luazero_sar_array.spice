.subckt luazero_sar_array cinp cinn outp outn sump sumn b3 b2 b1 b0 trk trkb trke cmp dmp dsw vrefp vrefn vcmi vdd vdig vss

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

* estimated wire loads: bottom plate 5 % of the mim, top-plate routing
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

* bottom-plate drive: track, vrefp, vrefn
* The reference switches are released from the early edge of tracking until its late edge,
* so they never conduct together with the track switches.
xrel rel trk trke vdig vss sg13g2_nor2_1
xrelb relb rel vdig vss sg13g2_inv_1
xap3 ap3 b3 rel vdig vss sg13g2_nand2_1
xan3 an3 b3 relb vdig vss sg13g2_nor2_1
xapb3 apb3 ap3 vdig vss sg13g2_inv_1
xanb3 anb3 an3 vdig vss sg13g2_inv_1
xmtpn3 outp trk gp3 vss sg13_lv_nmos w=3u l=0.13u  $ track tg: mid-rail at ss_cold still tracks within 150 ns
xmtpp3 outp trkb gp3 vdd sg13_lv_pmos w=6u l=0.13u
xmtnn3 outn trk gn3 vss sg13_lv_nmos w=3u l=0.13u
xmtnp3 outn trkb gn3 vdd sg13_lv_pmos w=6u l=0.13u
xmrpp3 vrefp ap3 gp3 vdd sg13_lv_pmos w=8u l=0.13u  $ ref switches settle a group within 2 ns between sar bits
xmrpn3 vrefn an3 gp3 vss sg13_lv_nmos w=3u l=0.13u
xmrnp3 vrefp anb3 gn3 vdd sg13_lv_pmos w=8u l=0.13u
xmrnn3 vrefn apb3 gn3 vss sg13_lv_nmos w=3u l=0.13u

xap2 ap2 b2 rel vdig vss sg13g2_nand2_1
xan2 an2 b2 relb vdig vss sg13g2_nor2_1
xapb2 apb2 ap2 vdig vss sg13g2_inv_1
xanb2 anb2 an2 vdig vss sg13g2_inv_1
xmtpn2 outp trk gp2 vss sg13_lv_nmos w=1.5u l=0.13u
xmtpp2 outp trkb gp2 vdd sg13_lv_pmos w=3u l=0.13u
xmtnn2 outn trk gn2 vss sg13_lv_nmos w=1.5u l=0.13u
xmtnp2 outn trkb gn2 vdd sg13_lv_pmos w=3u l=0.13u
xmrpp2 vrefp ap2 gp2 vdd sg13_lv_pmos w=4u l=0.13u
xmrpn2 vrefn an2 gp2 vss sg13_lv_nmos w=1.5u l=0.13u
xmrnp2 vrefp anb2 gn2 vdd sg13_lv_pmos w=4u l=0.13u
xmrnn2 vrefn apb2 gn2 vss sg13_lv_nmos w=1.5u l=0.13u

xap1 ap1 b1 rel vdig vss sg13g2_nand2_1
xan1 an1 b1 relb vdig vss sg13g2_nor2_1
xapb1 apb1 ap1 vdig vss sg13g2_inv_1
xanb1 anb1 an1 vdig vss sg13g2_inv_1
xmtpn1 outp trk gp1 vss sg13_lv_nmos w=0.75u l=0.13u
xmtpp1 outp trkb gp1 vdd sg13_lv_pmos w=1.5u l=0.13u
xmtnn1 outn trk gn1 vss sg13_lv_nmos w=0.75u l=0.13u
xmtnp1 outn trkb gn1 vdd sg13_lv_pmos w=1.5u l=0.13u
xmrpp1 vrefp ap1 gp1 vdd sg13_lv_pmos w=2u l=0.13u
xmrpn1 vrefn an1 gp1 vss sg13_lv_nmos w=0.75u l=0.13u
xmrnp1 vrefp anb1 gn1 vdd sg13_lv_pmos w=2u l=0.13u
xmrnn1 vrefn apb1 gn1 vss sg13_lv_nmos w=0.75u l=0.13u

xap0 ap0 b0 rel vdig vss sg13g2_nand2_1
xan0 an0 b0 relb vdig vss sg13g2_nor2_1
xapb0 apb0 ap0 vdig vss sg13g2_inv_1
xanb0 anb0 an0 vdig vss sg13g2_inv_1
xmtpn0 outp trk gp0 vss sg13_lv_nmos w=0.4u l=0.13u
xmtpp0 outp trkb gp0 vdd sg13_lv_pmos w=0.8u l=0.13u
xmtnn0 outn trk gn0 vss sg13_lv_nmos w=0.4u l=0.13u
xmtnp0 outn trkb gn0 vdd sg13_lv_pmos w=0.8u l=0.13u
xmrpp0 vrefp ap0 gp0 vdd sg13_lv_pmos w=1u l=0.13u
xmrpn0 vrefn an0 gp0 vss sg13_lv_nmos w=0.4u l=0.13u
xmrnp0 vrefp anb0 gn0 vdd sg13_lv_pmos w=1u l=0.13u
xmrnn0 vrefn apb0 gn0 vss sg13_lv_nmos w=0.4u l=0.13u

* top-plate switches, all nmos because vcmi is low
xmvp topp trke vcmi vss sg13_lv_nmos w=2u l=0.13u  $ about 1 kohm at ss_cold, 2 ns on 0.8 pf
xmvn topn trke vcmi vss sg13_lv_nmos w=2u l=0.13u
xmcp topp cmp cinp vss sg13_lv_nmos w=0.5u l=0.13u  $ only the comparator and the twin array load it
xmcn topn cmp cinn vss sg13_lv_nmos w=0.5u l=0.13u
xmdp topp dmp sump vss sg13_lv_nmos w=2u l=0.13u  $ pole in the feedback path far above crossover
xmdn topn dmp sumn vss sg13_lv_nmos w=2u l=0.13u
xmsp topp dsw sumn vss sg13_lv_nmos w=2u l=0.13u
xmsn topn dsw sump vss sg13_lv_nmos w=2u l=0.13u
.ends luazero_sar_array
