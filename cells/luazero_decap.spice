.subckt luazero_decap vdd vdig vrefp vrefn vcm vss

* supply decoupling against the switching current of the sar and clock logic
xcdd vdd vss cap_cmim w=58u l=58u  $ 5 pf
xcdg vdig vss cap_cmim w=58u l=58u  $ 5 pf

* reference decoupling
* The bit charge of a 0.4 pf dac group comes from these while the 10 ohm sources recover.
xcrp vrefp vss cap_cmim w=36u l=36u  $ 2 pf
xcrn vrefn vss cap_cmim w=36u l=36u  $ 2 pf
xccm vcm vss cap_cmim w=26u l=26u  $ 1 pf
.ends luazero_decap
