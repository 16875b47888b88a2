.subckt luazero_bias ibias vcmi vbcomp vbp vbnc vdd vss

* reference
xref ibias ibias vss vss sg13_lv_nmos w=2u l=4u m=5 $ 10 uA diode, long l for mirror accuracy

* comparator bias
xcs vbcomp ibias vss vss sg13_lv_nmos w=1.9u l=4u m=2 $ 4 uA, trimmed for the higher drain voltage
xcd vbcomp vbcomp vdd vdd sg13_lv_pmos w=2u l=1u $ comparator tail reference

* opamp pmos gate
xps vbp ibias vss vss sg13_lv_nmos w=2.5u l=4u $ 2.5 uA
xpd vbp vbp vdd vdd sg13_lv_pmos w=9u l=0.13u $ same density as the opamp tail and output sources
xpc vbp vdd cap_cmim w=26u l=26u $ 1 pf against cmfb refresh kicks

* summing node common mode
xms vcmi vbp vdd vdd sg13_lv_pmos w=4.5u l=0.13u $ about 2.3 uA
xmd vcmi vcmi vss vss sg13_lv_nmos w=2.5u l=2u $ 0.32 v typical
xmc vcmi vss cap_cmim w=45u l=45u $ 3 pf holds the top plate kicks to a few mV

* nmos cascode gate
xns vbnc vbp vdd vdd sg13_lv_pmos w=4.5u l=0.13u $ about 2.3 uA
xnd vbnc vbnc vss vss sg13_lv_nmos w=1u l=4u $ 0.44 v at tt: cascode sources at 0.17 v, so the loads keep their vdsat and the cascodes 0.17 v for the swing of o1
.ends
