.subckt luazero_trim_dac trim6 trim5 trim4 trim3 trim2 trim1 trim0 sump sumn vrefp vrefn vcmi phse phi phib vdd vdig vss

* binary array, 127 units of 3.6 ff per side
xcp0_0 tp bp0 cap_cmim w=1.5u l=1.5u  $ smallest practical mim unit; the series capacitor sets the step
xcp1_0 tp bp1 cap_cmim w=1.5u l=1.5u
xcp1_1 tp bp1 cap_cmim w=1.5u l=1.5u
xcp2_0 tp bp2 cap_cmim w=1.5u l=1.5u
xcp2_1 tp bp2 cap_cmim w=1.5u l=1.5u
xcp2_2 tp bp2 cap_cmim w=1.5u l=1.5u
xcp2_3 tp bp2 cap_cmim w=1.5u l=1.5u
xcp3_0 tp bp3 cap_cmim w=1.5u l=1.5u
xcp3_1 tp bp3 cap_cmim w=1.5u l=1.5u
xcp3_2 tp bp3 cap_cmim w=1.5u l=1.5u
xcp3_3 tp bp3 cap_cmim w=1.5u l=1.5u
xcp3_4 tp bp3 cap_cmim w=1.5u l=1.5u
xcp3_5 tp bp3 cap_cmim w=1.5u l=1.5u
xcp3_6 tp bp3 cap_cmim w=1.5u l=1.5u
xcp3_7 tp bp3 cap_cmim w=1.5u l=1.5u
xcp4_0 tp bp4 cap_cmim w=1.5u l=1.5u
xcp4_1 tp bp4 cap_cmim w=1.5u l=1.5u
xcp4_2 tp bp4 cap_cmim w=1.5u l=1.5u
xcp4_3 tp bp4 cap_cmim w=1.5u l=1.5u
xcp4_4 tp bp4 cap_cmim w=1.5u l=1.5u
xcp4_5 tp bp4 cap_cmim w=1.5u l=1.5u
xcp4_6 tp bp4 cap_cmim w=1.5u l=1.5u
xcp4_7 tp bp4 cap_cmim w=1.5u l=1.5u
xcp4_8 tp bp4 cap_cmim w=1.5u l=1.5u
xcp4_9 tp bp4 cap_cmim w=1.5u l=1.5u
xcp4_10 tp bp4 cap_cmim w=1.5u l=1.5u
xcp4_11 tp bp4 cap_cmim w=1.5u l=1.5u
xcp4_12 tp bp4 cap_cmim w=1.5u l=1.5u
xcp4_13 tp bp4 cap_cmim w=1.5u l=1.5u
xcp4_14 tp bp4 cap_cmim w=1.5u l=1.5u
xcp4_15 tp bp4 cap_cmim w=1.5u l=1.5u
xcp5_0 tp bp5 cap_cmim w=1.5u l=1.5u
xcp5_1 tp bp5 cap_cmim w=1.5u l=1.5u
xcp5_2 tp bp5 cap_cmim w=1.5u l=1.5u
xcp5_3 tp bp5 cap_cmim w=1.5u l=1.5u
xcp5_4 tp bp5 cap_cmim w=1.5u l=1.5u
xcp5_5 tp bp5 cap_cmim w=1.5u l=1.5u
xcp5_6 tp bp5 cap_cmim w=1.5u l=1.5u
xcp5_7 tp bp5 cap_cmim w=1.5u l=1.5u
xcp5_8 tp bp5 cap_cmim w=1.5u l=1.5u
xcp5_9 tp bp5 cap_cmim w=1.5u l=1.5u
xcp5_10 tp bp5 cap_cmim w=1.5u l=1.5u
xcp5_11 tp bp5 cap_cmim w=1.5u l=1.5u
xcp5_12 tp bp5 cap_cmim w=1.5u l=1.5u
xcp5_13 tp bp5 cap_cmim w=1.5u l=1.5u
xcp5_14 tp bp5 cap_cmim w=1.5u l=1.5u
xcp5_15 tp bp5 cap_cmim w=1.5u l=1.5u
xcp5_16 tp bp5 cap_cmim w=1.5u l=1.5u
xcp5_17 tp bp5 cap_cmim w=1.5u l=1.5u
xcp5_18 tp bp5 cap_cmim w=1.5u l=1.5u
xcp5_19 tp bp5 cap_cmim w=1.5u l=1.5u
xcp5_20 tp bp5 cap_cmim w=1.5u l=1.5u
xcp5_21 tp bp5 cap_cmim w=1.5u l=1.5u
xcp5_22 tp bp5 cap_cmim w=1.5u l=1.5u
xcp5_23 tp bp5 cap_cmim w=1.5u l=1.5u
xcp5_24 tp bp5 cap_cmim w=1.5u l=1.5u
xcp5_25 tp bp5 cap_cmim w=1.5u l=1.5u
xcp5_26 tp bp5 cap_cmim w=1.5u l=1.5u
xcp5_27 tp bp5 cap_cmim w=1.5u l=1.5u
xcp5_28 tp bp5 cap_cmim w=1.5u l=1.5u
xcp5_29 tp bp5 cap_cmim w=1.5u l=1.5u
xcp5_30 tp bp5 cap_cmim w=1.5u l=1.5u
xcp5_31 tp bp5 cap_cmim w=1.5u l=1.5u
xcp6_0 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_1 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_2 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_3 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_4 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_5 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_6 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_7 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_8 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_9 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_10 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_11 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_12 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_13 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_14 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_15 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_16 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_17 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_18 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_19 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_20 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_21 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_22 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_23 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_24 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_25 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_26 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_27 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_28 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_29 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_30 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_31 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_32 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_33 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_34 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_35 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_36 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_37 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_38 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_39 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_40 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_41 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_42 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_43 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_44 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_45 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_46 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_47 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_48 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_49 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_50 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_51 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_52 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_53 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_54 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_55 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_56 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_57 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_58 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_59 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_60 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_61 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_62 tp bp6 cap_cmim w=1.5u l=1.5u
xcp6_63 tp bp6 cap_cmim w=1.5u l=1.5u
xcn0_0 tn bn0 cap_cmim w=1.5u l=1.5u
xcn1_0 tn bn1 cap_cmim w=1.5u l=1.5u
xcn1_1 tn bn1 cap_cmim w=1.5u l=1.5u
xcn2_0 tn bn2 cap_cmim w=1.5u l=1.5u
xcn2_1 tn bn2 cap_cmim w=1.5u l=1.5u
xcn2_2 tn bn2 cap_cmim w=1.5u l=1.5u
xcn2_3 tn bn2 cap_cmim w=1.5u l=1.5u
xcn3_0 tn bn3 cap_cmim w=1.5u l=1.5u
xcn3_1 tn bn3 cap_cmim w=1.5u l=1.5u
xcn3_2 tn bn3 cap_cmim w=1.5u l=1.5u
xcn3_3 tn bn3 cap_cmim w=1.5u l=1.5u
xcn3_4 tn bn3 cap_cmim w=1.5u l=1.5u
xcn3_5 tn bn3 cap_cmim w=1.5u l=1.5u
xcn3_6 tn bn3 cap_cmim w=1.5u l=1.5u
xcn3_7 tn bn3 cap_cmim w=1.5u l=1.5u
xcn4_0 tn bn4 cap_cmim w=1.5u l=1.5u
xcn4_1 tn bn4 cap_cmim w=1.5u l=1.5u
xcn4_2 tn bn4 cap_cmim w=1.5u l=1.5u
xcn4_3 tn bn4 cap_cmim w=1.5u l=1.5u
xcn4_4 tn bn4 cap_cmim w=1.5u l=1.5u
xcn4_5 tn bn4 cap_cmim w=1.5u l=1.5u
xcn4_6 tn bn4 cap_cmim w=1.5u l=1.5u
xcn4_7 tn bn4 cap_cmim w=1.5u l=1.5u
xcn4_8 tn bn4 cap_cmim w=1.5u l=1.5u
xcn4_9 tn bn4 cap_cmim w=1.5u l=1.5u
xcn4_10 tn bn4 cap_cmim w=1.5u l=1.5u
xcn4_11 tn bn4 cap_cmim w=1.5u l=1.5u
xcn4_12 tn bn4 cap_cmim w=1.5u l=1.5u
xcn4_13 tn bn4 cap_cmim w=1.5u l=1.5u
xcn4_14 tn bn4 cap_cmim w=1.5u l=1.5u
xcn4_15 tn bn4 cap_cmim w=1.5u l=1.5u
xcn5_0 tn bn5 cap_cmim w=1.5u l=1.5u
xcn5_1 tn bn5 cap_cmim w=1.5u l=1.5u
xcn5_2 tn bn5 cap_cmim w=1.5u l=1.5u
xcn5_3 tn bn5 cap_cmim w=1.5u l=1.5u
xcn5_4 tn bn5 cap_cmim w=1.5u l=1.5u
xcn5_5 tn bn5 cap_cmim w=1.5u l=1.5u
xcn5_6 tn bn5 cap_cmim w=1.5u l=1.5u
xcn5_7 tn bn5 cap_cmim w=1.5u l=1.5u
xcn5_8 tn bn5 cap_cmim w=1.5u l=1.5u
xcn5_9 tn bn5 cap_cmim w=1.5u l=1.5u
xcn5_10 tn bn5 cap_cmim w=1.5u l=1.5u
xcn5_11 tn bn5 cap_cmim w=1.5u l=1.5u
xcn5_12 tn bn5 cap_cmim w=1.5u l=1.5u
xcn5_13 tn bn5 cap_cmim w=1.5u l=1.5u
xcn5_14 tn bn5 cap_cmim w=1.5u l=1.5u
xcn5_15 tn bn5 cap_cmim w=1.5u l=1.5u
xcn5_16 tn bn5 cap_cmim w=1.5u l=1.5u
xcn5_17 tn bn5 cap_cmim w=1.5u l=1.5u
xcn5_18 tn bn5 cap_cmim w=1.5u l=1.5u
xcn5_19 tn bn5 cap_cmim w=1.5u l=1.5u
xcn5_20 tn bn5 cap_cmim w=1.5u l=1.5u
xcn5_21 tn bn5 cap_cmim w=1.5u l=1.5u
xcn5_22 tn bn5 cap_cmim w=1.5u l=1.5u
xcn5_23 tn bn5 cap_cmim w=1.5u l=1.5u
xcn5_24 tn bn5 cap_cmim w=1.5u l=1.5u
xcn5_25 tn bn5 cap_cmim w=1.5u l=1.5u
xcn5_26 tn bn5 cap_cmim w=1.5u l=1.5u
xcn5_27 tn bn5 cap_cmim w=1.5u l=1.5u
xcn5_28 tn bn5 cap_cmim w=1.5u l=1.5u
xcn5_29 tn bn5 cap_cmim w=1.5u l=1.5u
xcn5_30 tn bn5 cap_cmim w=1.5u l=1.5u
xcn5_31 tn bn5 cap_cmim w=1.5u l=1.5u
xcn6_0 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_1 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_2 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_3 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_4 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_5 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_6 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_7 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_8 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_9 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_10 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_11 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_12 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_13 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_14 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_15 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_16 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_17 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_18 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_19 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_20 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_21 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_22 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_23 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_24 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_25 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_26 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_27 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_28 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_29 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_30 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_31 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_32 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_33 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_34 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_35 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_36 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_37 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_38 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_39 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_40 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_41 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_42 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_43 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_44 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_45 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_46 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_47 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_48 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_49 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_50 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_51 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_52 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_53 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_54 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_55 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_56 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_57 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_58 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_59 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_60 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_61 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_62 tn bn6 cap_cmim w=1.5u l=1.5u
xcn6_63 tn bn6 cap_cmim w=1.5u l=1.5u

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
xsel0 sel0 phi trim0 vdig vss sg13g2_nand2_1
xselb0 selb0 sel0 vdig vss sg13g2_inv_1
xmpp0 bp0 sel0 vrefp vdd sg13_lv_pmos w=0.5u l=0.13u
xmpn0 bp0 sel0 vrefn vss sg13_lv_nmos w=0.3u l=0.13u
xmnp0 bn0 selb0 vrefp vdd sg13_lv_pmos w=0.5u l=0.13u
xmnn0 bn0 selb0 vrefn vss sg13_lv_nmos w=0.3u l=0.13u
xsel1 sel1 phi trim1 vdig vss sg13g2_nand2_1
xselb1 selb1 sel1 vdig vss sg13g2_inv_1
xmpp1 bp1 sel1 vrefp vdd sg13_lv_pmos w=0.5u l=0.13u
xmpn1 bp1 sel1 vrefn vss sg13_lv_nmos w=0.3u l=0.13u
xmnp1 bn1 selb1 vrefp vdd sg13_lv_pmos w=0.5u l=0.13u
xmnn1 bn1 selb1 vrefn vss sg13_lv_nmos w=0.3u l=0.13u
xsel2 sel2 phi trim2 vdig vss sg13g2_nand2_1
xselb2 selb2 sel2 vdig vss sg13g2_inv_1
xmpp2 bp2 sel2 vrefp vdd sg13_lv_pmos w=0.5u l=0.13u
xmpn2 bp2 sel2 vrefn vss sg13_lv_nmos w=0.3u l=0.13u
xmnp2 bn2 selb2 vrefp vdd sg13_lv_pmos w=0.5u l=0.13u
xmnn2 bn2 selb2 vrefn vss sg13_lv_nmos w=0.3u l=0.13u
xsel3 sel3 phi trim3 vdig vss sg13g2_nand2_1
xselb3 selb3 sel3 vdig vss sg13g2_inv_1
xmpp3 bp3 sel3 vrefp vdd sg13_lv_pmos w=0.5u l=0.13u
xmpn3 bp3 sel3 vrefn vss sg13_lv_nmos w=0.3u l=0.13u
xmnp3 bn3 selb3 vrefp vdd sg13_lv_pmos w=0.5u l=0.13u
xmnn3 bn3 selb3 vrefn vss sg13_lv_nmos w=0.3u l=0.13u
xsel4 sel4 phi trim4 vdig vss sg13g2_nand2_1
xselb4 selb4 sel4 vdig vss sg13g2_inv_1
xmpp4 bp4 sel4 vrefp vdd sg13_lv_pmos w=0.5u l=0.13u
xmpn4 bp4 sel4 vrefn vss sg13_lv_nmos w=0.3u l=0.13u
xmnp4 bn4 selb4 vrefp vdd sg13_lv_pmos w=0.5u l=0.13u
xmnn4 bn4 selb4 vrefn vss sg13_lv_nmos w=0.3u l=0.13u
xsel5 sel5 phi trim5 vdig vss sg13g2_nand2_1
xselb5 selb5 sel5 vdig vss sg13g2_inv_1
xmpp5 bp5 sel5 vrefp vdd sg13_lv_pmos w=0.5u l=0.13u
xmpn5 bp5 sel5 vrefn vss sg13_lv_nmos w=0.3u l=0.13u
xmnp5 bn5 selb5 vrefp vdd sg13_lv_pmos w=0.5u l=0.13u
xmnn5 bn5 selb5 vrefn vss sg13_lv_nmos w=0.3u l=0.13u
xsel6 sel6 phib trim6 vdig vss sg13g2_nor2_1
xselb6 selb6 sel6 vdig vss sg13g2_inv_1
xmpp6 bp6 sel6 vrefp vdd sg13_lv_pmos w=1u l=0.13u  $ drives at most 0.23 pf, settles within a phase
xmpn6 bp6 sel6 vrefn vss sg13_lv_nmos w=0.5u l=0.13u
xmnp6 bn6 selb6 vrefp vdd sg13_lv_pmos w=1u l=0.13u
xmnn6 bn6 selb6 vrefn vss sg13_lv_nmos w=0.5u l=0.13u
.ends luazero_trim_dac
