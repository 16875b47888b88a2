.subckt luazero_comparator inp inn clkc outp outn valid vbcomp vcmi phseb vdd vss

* inputs held at vcmi outside phase s
* The inputs float once the arrays are released after the last decision, and the reset kick
* of the input pair then pulled them below ground, where the switch junctions conduct.
xm_hp inp phseb vcmi vss sg13_lv_nmos w=0.5u l=0.13u $ opens on the early phase s, before the arrays connect
xm_hn inn phseb vcmi vss sg13_lv_nmos w=0.5u l=0.13u $ opens on the early phase s, before the arrays connect

* clock
xm_ckn clkcb clkc vss vss sg13_lv_nmos w=0.74u l=0.13u $ fast rise ends evaluation promptly
xm_ckp clkcb clkc vdd vdd sg13_lv_pmos w=2u l=0.13u $ fast fall starts the tail
xm_cdn clkcd clkcb vss vss sg13_lv_nmos w=0.5u l=0.13u $ small, latch tail starts after the first stage
xm_cdp clkcd clkcb vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ small, latch tail starts after the first stage

* tail current source and switch
xm_src tail1 vbcomp vdd vdd sg13_lv_pmos w=40u l=1u ng=20 $ 20x the 4 uA bias diode
xm_sw tail clkcb tail1 vdd sg13_lv_pmos w=8u l=0.13u ng=4 $ small drop at ss_cold headroom

* input pair, drains reset low
xm_ina da inp tail vdd sg13_lv_pmos w=12u l=0.5u ng=4 $ 6 um2, 1.3 mV offset sigma
xm_inb db inn tail vdd sg13_lv_pmos w=12u l=0.5u ng=4 $ 6 um2, 1.3 mV offset sigma
xm_rda da clkcb vss vss sg13_lv_nmos w=0.5u l=0.13u $ resets within 0.5 ns, little kickback
xm_rdb db clkcb vss vss sg13_lv_nmos w=0.5u l=0.13u $ resets within 0.5 ns, little kickback

* latch, held high while da and db are low
xm_pua oa da vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 $ outweighs the latch until da nears vdd - vtp
xm_pub ob db vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 $ outweighs the latch until db nears vdd - vtp
xm_lpa oa ob vdd vdd sg13_lv_pmos w=1u l=0.2u $ only restores the high side, offset negligible
xm_lpb ob oa vdd vdd sg13_lv_pmos w=1u l=0.2u $ only restores the high side, offset negligible
xm_lna oa ob tail2 vss sg13_lv_nmos w=3u l=0.4u $ long l keeps its offset at 0.33 of the input
xm_lnb ob oa tail2 vss sg13_lv_nmos w=3u l=0.4u $ long l keeps its offset at 0.33 of the input
xm_t2 tail2 clkcd vss vss sg13_lv_nmos w=1u l=0.13u $ weaker than the hold devices

* output
xm_bpa outn oa vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ trip point below latch common mode dip
xm_bna outn oa vss vss sg13_lv_nmos w=1u l=0.13u $ trip point below latch common mode dip
xm_bpb outp ob vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ trip point below latch common mode dip
xm_bnb outp ob vss vss sg13_lv_nmos w=1u l=0.13u $ trip point below latch common mode dip
x_valid valid outp outn vdd vss sg13g2_or2_1

.ends
