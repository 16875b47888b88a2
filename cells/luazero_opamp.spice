.subckt luazero_opamp inp inn outp outn senp senn cmc vcm phs phsb phi phib rst rstb vbp vbnc vdd vss

* input pair
xtail tail vbp vdd vdd sg13_lv_pmos w=92u l=0.13u ng=10 $ 27 uA mirrored from the vbp diode
* Each side is four 10 um units, drawn in common centroid (ABBA over BAAB) with dummies,
* so every unit takes its own mismatch draw.
xinp1 ap inp tail tail sg13_lv_pmos w=10u l=1u ng=2 $ 40 um2 a side for offset
xinp2 ap inp tail tail sg13_lv_pmos w=10u l=1u ng=2
xinp3 ap inp tail tail sg13_lv_pmos w=10u l=1u ng=2
xinp4 ap inp tail tail sg13_lv_pmos w=10u l=1u ng=2
xinn1 an inn tail tail sg13_lv_pmos w=10u l=1u ng=2
xinn2 an inn tail tail sg13_lv_pmos w=10u l=1u ng=2
xinn3 an inn tail tail sg13_lv_pmos w=10u l=1u ng=2
xinn4 an inn tail tail sg13_lv_pmos w=10u l=1u ng=2

* cascodes
* The stack from the tail (vcmi plus the pair's vsg, 0.61 v at ff 85 c and 1.08 v) to vss
* holds four devices: the pmos cascodes take a short channel, whose low vsg leaves the input
* pair its vdsat at ff 85 c, and the nmos cascodes a wide one for a low vdsat.
xcpp o1p vss ap ap sg13_lv_pmos w=10u l=0.5u ng=2 $ vsg puts the input pair drains near 0.50 v, 0.17 v across the pair at ff 85 c
xcpn o1n vss an an sg13_lv_pmos w=10u l=0.5u ng=2 $ vsg puts the input pair drains near 0.50 v, 0.17 v across the pair at ff 85 c
xcnp o1p vbnc xp vss sg13_lv_nmos w=32u l=1u ng=4 $ vdsat 0.12 v at tt, long l for gain
xcnn o1n vbnc xn vss sg13_lv_nmos w=32u l=1u ng=4 $ vdsat 0.12 v at tt, long l for gain

* first stage loads
* Each side sinks through one device gated by each output, so the pair is a diode
* for common mode and cancels for the differential signal.
xlpp xp o1p vss vss sg13_lv_nmos w=4u l=1u $ first stage output near 0.35 v
xlpn xp o1n vss vss sg13_lv_nmos w=4u l=1u $ first stage output near 0.35 v
xlnn xn o1n vss vss sg13_lv_nmos w=4u l=1u $ first stage output near 0.35 v
xlnp xn o1p vss vss sg13_lv_nmos w=4u l=1u $ first stage output near 0.35 v

* output stage
xdp outp o1p vss vss sg13_lv_nmos w=15.5u l=0.5u ng=4 $ 45 uA, ratio to the loads
xdn outn o1n vss vss sg13_lv_nmos w=15.5u l=0.5u ng=4 $ 45 uA, ratio to the loads
xsp outp cmc vdd vdd sg13_lv_pmos w=120u l=0.13u ng=12 $ density matches the vbp diode, so the output common mode lands on vcm
xsn outn cmc vdd vdd sg13_lv_pmos w=120u l=0.13u ng=12 $ density matches the vbp diode, so the output common mode lands on vcm

* cascode compensation
xccp1 outp xp cap_cmim w=9u l=9u $ four 9 um units a side, 0.5 pf, for 60 deg at ff_cold into the plan's 2.2 pf at a feedback factor of 0.44
xccp2 outp xp cap_cmim w=9u l=9u
xccp3 outp xp cap_cmim w=9u l=9u
xccp4 outp xp cap_cmim w=9u l=9u
xccn1 outn xn cap_cmim w=9u l=9u
xccn2 outn xn cap_cmim w=9u l=9u
xccn3 outn xn cap_cmim w=9u l=9u
xccn4 outn xn cap_cmim w=9u l=9u

* cmfb sense
* The sense inputs are ports of their own, tied to the outputs above this cell, so that a
* loop-gain bench can open the common-mode loop at the output pins.
xcmp1 senp cmc cap_cmim w=5.75u l=5.75u $ four 5.75 um units a side, 0.2 pf against the output source gates
xcmp2 senp cmc cap_cmim w=5.75u l=5.75u
xcmp3 senp cmc cap_cmim w=5.75u l=5.75u
xcmp4 senp cmc cap_cmim w=5.75u l=5.75u
xcmn1 senn cmc cap_cmim w=5.75u l=5.75u
xcmn2 senn cmc cap_cmim w=5.75u l=5.75u
xcmn3 senn cmc cap_cmim w=5.75u l=5.75u
xcmn4 senn cmc cap_cmim w=5.75u l=5.75u

* reset
* Reset holds cmc on vbp while the sampler holds the outputs on vcm, so the sense capacitors
* take the charge they carry in steady state and the loop starts settled when reset falls.
* Shorting the first stage outputs takes the differential drive off the output stage, which
* an output short alone cannot overcome at ss_cold.
xrcm cmc rstb vbp vdd sg13_lv_pmos w=1u l=0.13u  $ 0.3 um left cmc 9 mv off vbp 2 us after the supply ramp at ss_cold
xro1 o1p rst o1n vss sg13_lv_nmos w=2u l=0.13u $ first stage outputs sit near 0.35 v, where an nmos is well on

* cmfb refresh
* The refresh capacitors meet the outputs in phase s, where the load is light.
xcrp ap2 bp2 cap_cmim w=5.75u l=5.75u $ one unit of the sense array, a quarter of the sense capacitor
xcrn an2 bn2 cap_cmim w=5.75u l=5.75u $ one unit of the sense array, a quarter of the sense capacitor
xfp1 ap2 phs senp vss sg13_lv_nmos w=0.3u l=0.13u
xfp2 ap2 phsb senp vdd sg13_lv_pmos w=0.3u l=0.13u
xfn1 an2 phs senn vss sg13_lv_nmos w=0.3u l=0.13u
xfn2 an2 phsb senn vdd sg13_lv_pmos w=0.3u l=0.13u
xgp bp2 phsb cmc vdd sg13_lv_pmos w=0.3u l=0.13u
xgn bn2 phsb cmc vdd sg13_lv_pmos w=0.3u l=0.13u
xvp1 ap2 phi vcm vss sg13_lv_nmos w=0.3u l=0.13u
xvp2 ap2 phib vcm vdd sg13_lv_pmos w=0.3u l=0.13u
xvn1 an2 phi vcm vss sg13_lv_nmos w=0.3u l=0.13u
xvn2 an2 phib vcm vdd sg13_lv_pmos w=0.3u l=0.13u
xbp bp2 phib vbp vdd sg13_lv_pmos w=0.3u l=0.13u
xbn bn2 phib vbp vdd sg13_lv_pmos w=0.3u l=0.13u
.ends
