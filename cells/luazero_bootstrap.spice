.subckt luazero_bootstrap vin vout phi phib vdd vss

* main switch
xms vout gate vin vss sg13_lv_nmos w=2u l=0.13u  $ about 300 ohm with vdd across the gate, tau under 1 ns on cs

* boost capacitor
xcb top bot cap_cmim w=10u l=10u  $ 150 ff, fifty times the gate load so the boost stays near vdd
cpar_bot bot vss 8f

* recharge while off
xmbot bot phib vss vss sg13_lv_nmos w=1u l=0.13u
xmtop top gate vdd top sg13_lv_pmos w=1u l=0.13u  $ gate low turns it on, well on the boosted plate
xmg1 gate vdd gmid vss sg13_lv_nmos w=0.5u l=0.13u  $ cascode keeps the pull-down within vdd
xmg2 gmid phib vss vss sg13_lv_nmos w=0.5u l=0.13u

* boost while on
xmin bot gate vin vss sg13_lv_nmos w=1u l=0.13u
xmx1 ctl phi bot vss sg13_lv_nmos w=2u l=0.13u  $ stronger than xmx2 so ctl falls at turn-on
xmx2 ctl gate top top sg13_lv_pmos w=0.3u l=0.13u
xmx3 ctl phi top top sg13_lv_pmos w=0.15u l=1u  $ lifts ctl at turn-off before the gate is discharged; long so xmx1 wins when on
xmon gate ctl top top sg13_lv_pmos w=1u l=0.13u
.ends luazero_bootstrap
