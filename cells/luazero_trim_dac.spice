.subckt luazero_trim_dac trim6 trim5 trim4 trim3 trim2 trim1 trim0 sump sumn vrefp vrefn vcmi phse phi phib vdd vdig vss

* binary array per side: bit b is one capacitor of exactly 2**b units of 3.6 ff
xcp0 tp bp0 cap_cmim w=1.5u l=1.5u  $ smallest practical mim unit; the series capacitor sets the step
xcp1 tp bp1 cap_cmim w=1.5u l=3.052u
xcp2 tp bp2 cap_cmim w=1.5u l=6.155u
xcp3 tp bp3 cap_cmim w=1.5u l=12.361u
xcp4 tp bp4 cap_cmim w=1.5u l=24.773u
xcp5 tp bp5 cap_cmim w=1.5u l=49.597u
xcp6 tp bp6 cap_cmim w=1.5u l=99.245u
xcn0 tn bn0 cap_cmim w=1.5u l=1.5u
xcn1 tn bn1 cap_cmim w=1.5u l=3.052u
xcn2 tn bn2 cap_cmim w=1.5u l=6.155u
xcn3 tn bn3 cap_cmim w=1.5u l=12.361u
xcn4 tn bn4 cap_cmim w=1.5u l=24.773u
xcn5 tn bn5 cap_cmim w=1.5u l=49.597u
xcn6 tn bn6 cap_cmim w=1.5u l=99.245u

* series capacitors, reset like cs so the charge lands once per clock
xserp up tp cap_cmim w=4u l=4u  $ 25 ff against 0.48 pf: 0.3 mv input-referred step
xsern un tn cap_cmim w=4u l=4u
xmtvp tp phse vcmi vss sg13_lv_nmos w=0.3u l=0.13u
xmtvn tn phse vcmi vss sg13_lv_nmos w=0.3u l=0.13u
xmuvp up phse vcmi vss sg13_lv_nmos w=0.3u l=0.13u
xmuvn un phse vcmi vss sg13_lv_nmos w=0.3u l=0.13u
xmusp up phi sumn vss sg13_lv_nmos w=0.3u l=0.13u  $ crossed so the equivalent input rises with the code
xmusn un phi sump vss sg13_lv_nmos w=0.3u l=0.13u

* estimated wire loads
cpar_tp tp vss 10f
cpar_tn tn vss 10f
cpar_bp0 bp0 vss 1.18f
cpar_bn0 bn0 vss 1.18f
cpar_bp1 bp1 vss 1.36f
cpar_bn1 bn1 vss 1.36f
cpar_bp2 bp2 vss 1.72f
cpar_bn2 bn2 vss 1.72f
cpar_bp3 bp3 vss 2.44f
cpar_bn3 bn3 vss 2.44f
cpar_bp4 bp4 vss 3.88f
cpar_bn4 bn4 vss 3.88f
cpar_bp5 bp5 vss 6.76f
cpar_bn5 bn5 vss 6.76f
cpar_bp6 bp6 vss 12.52f
cpar_bn6 bn6 vss 12.52f

* bottom-plate drivers between the references: code in i, code 64 in s
* The nmos drivers have their sources on vrefn and little gate drive at ss_cold; at 0.3 um the
* 63 to 64 step read 0.198 mV there, so they are three times wider.
xsel0 sel0 phi trim0 vdig vss sg13g2_nand2_1
xselb0 selb0 sel0 vdig vss sg13g2_inv_1
xmpp0 bp0 sel0 vrefp vdd sg13_lv_pmos w=0.5u l=0.13u
xmpn0 bp0 sel0 vrefn vss sg13_lv_nmos w=0.9u l=0.13u
xmnp0 bn0 selb0 vrefp vdd sg13_lv_pmos w=0.5u l=0.13u
xmnn0 bn0 selb0 vrefn vss sg13_lv_nmos w=0.9u l=0.13u
xsel1 sel1 phi trim1 vdig vss sg13g2_nand2_1
xselb1 selb1 sel1 vdig vss sg13g2_inv_1
xmpp1 bp1 sel1 vrefp vdd sg13_lv_pmos w=0.5u l=0.13u
xmpn1 bp1 sel1 vrefn vss sg13_lv_nmos w=0.9u l=0.13u
xmnp1 bn1 selb1 vrefp vdd sg13_lv_pmos w=0.5u l=0.13u
xmnn1 bn1 selb1 vrefn vss sg13_lv_nmos w=0.9u l=0.13u
xsel2 sel2 phi trim2 vdig vss sg13g2_nand2_1
xselb2 selb2 sel2 vdig vss sg13g2_inv_1
xmpp2 bp2 sel2 vrefp vdd sg13_lv_pmos w=0.5u l=0.13u
xmpn2 bp2 sel2 vrefn vss sg13_lv_nmos w=0.9u l=0.13u
xmnp2 bn2 selb2 vrefp vdd sg13_lv_pmos w=0.5u l=0.13u
xmnn2 bn2 selb2 vrefn vss sg13_lv_nmos w=0.9u l=0.13u
xsel3 sel3 phi trim3 vdig vss sg13g2_nand2_1
xselb3 selb3 sel3 vdig vss sg13g2_inv_1
xmpp3 bp3 sel3 vrefp vdd sg13_lv_pmos w=0.5u l=0.13u
xmpn3 bp3 sel3 vrefn vss sg13_lv_nmos w=0.9u l=0.13u
xmnp3 bn3 selb3 vrefp vdd sg13_lv_pmos w=0.5u l=0.13u
xmnn3 bn3 selb3 vrefn vss sg13_lv_nmos w=0.9u l=0.13u
xsel4 sel4 phi trim4 vdig vss sg13g2_nand2_1
xselb4 selb4 sel4 vdig vss sg13g2_inv_1
xmpp4 bp4 sel4 vrefp vdd sg13_lv_pmos w=0.5u l=0.13u
xmpn4 bp4 sel4 vrefn vss sg13_lv_nmos w=0.9u l=0.13u
xmnp4 bn4 selb4 vrefp vdd sg13_lv_pmos w=0.5u l=0.13u
xmnn4 bn4 selb4 vrefn vss sg13_lv_nmos w=0.9u l=0.13u
xsel5 sel5 phi trim5 vdig vss sg13g2_nand2_1
xselb5 selb5 sel5 vdig vss sg13g2_inv_1
xmpp5 bp5 sel5 vrefp vdd sg13_lv_pmos w=0.5u l=0.13u
xmpn5 bp5 sel5 vrefn vss sg13_lv_nmos w=0.9u l=0.13u
xmnp5 bn5 selb5 vrefp vdd sg13_lv_pmos w=0.5u l=0.13u
xmnn5 bn5 selb5 vrefn vss sg13_lv_nmos w=0.9u l=0.13u
* bit 6 selects the opposite rail in phase s, so it takes phi through the cell's inverting
* input: it moves after phi has opened the series capacitors, like bits 0 to 5
xsel6 sel6 trim6 phi vdig vss sg13g2_nor2b_1
xselb6 selb6 sel6 vdig vss sg13g2_inv_1
xmpp6 bp6 sel6 vrefp vdd sg13_lv_pmos w=1u l=0.13u  $ drives at most 0.23 pf, settles within a phase
xmpn6 bp6 sel6 vrefn vss sg13_lv_nmos w=1.5u l=0.13u
xmnp6 bn6 selb6 vrefp vdd sg13_lv_pmos w=1u l=0.13u
xmnn6 bn6 selb6 vrefn vss sg13_lv_nmos w=1.5u l=0.13u
* estimated wire loads of the select nets: each runs about 20 um from its gate to
* the switch pair beside its capacitor group (0.15 ff/um of metal 2)
cpar_sel0 sel0 vss 3f
cpar_selb0 selb0 vss 3f
cpar_sel1 sel1 vss 3f
cpar_selb1 selb1 vss 3f
cpar_sel2 sel2 vss 3f
cpar_selb2 selb2 vss 3f
cpar_sel3 sel3 vss 3f
cpar_selb3 selb3 vss 3f
cpar_sel4 sel4 vss 3f
cpar_selb4 selb4 vss 3f
cpar_sel5 sel5 vss 3f
cpar_selb5 selb5 vss 3f
cpar_sel6 sel6 vss 3f
cpar_selb6 selb6 vss 3f
.ends luazero_trim_dac
