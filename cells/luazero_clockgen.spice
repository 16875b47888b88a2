.subckt luazero_clockgen clk phs phsb phse phseb phi phib phie phieb vdig vss

x_clkb clkb clk vdig vss sg13g2_inv_1

* phase s
x_sreq sreq clkb holdi vdig vss sg13g2_nor2_1
x_se1 se1 sreq vdig vss sg13g2_inv_1
x_phse phse se1 vdig vss sg13g2_inv_2
x_phseb phseb sreq vdig vss sg13g2_inv_2
x_sd1 sd1 se1 vdig vss sg13g2_dlygate4sd3_1
x_sd2 sd2 sd1 vdig vss sg13g2_dlygate4sd3_1
x_sd3 sd3 sd2 vdig vss sg13g2_dlygate4sd3_1
x_phs phs sd3 vdig vss sg13g2_inv_4
x_sd4 sd4 sd3 vdig vss sg13g2_inv_1
x_phsb phsb sd4 vdig vss sg13g2_inv_4

* hold phase i off for the gap after phase s ends
* The ramps start from the early phases to keep the delay gates out of the loop. With
* them inside, the operating point did not converge at ss_cold.
xm_hsp holds se1 vdig vdig sg13_lv_pmos w=0.5u l=0.13u $ blocks phase i within a gate delay
xm_hsn holds se1 vss vss sg13_lv_nmos w=0.2u l=5.5u $ slow fall sets the 3 ns non-overlap gap at ff_cold
xc_hs holds vss cap_cmim w=5.9u l=5.9u $ 53 fF ramp load

* phase i
x_ireq ireq clk holds vdig vss sg13g2_nor2_1
x_ie1 ie1 ireq vdig vss sg13g2_inv_1
x_phie phie ie1 vdig vss sg13g2_inv_2
x_phieb phieb ireq vdig vss sg13g2_inv_2
x_id1 id1 ie1 vdig vss sg13g2_dlygate4sd3_1
x_id2 id2 id1 vdig vss sg13g2_dlygate4sd3_1
x_id3 id3 id2 vdig vss sg13g2_dlygate4sd3_1
x_phi phi id3 vdig vss sg13g2_inv_4
x_id4 id4 id3 vdig vss sg13g2_inv_1
x_phib phib id4 vdig vss sg13g2_inv_4

* hold phase s off for the gap after phase i ends
xm_hip holdi ie1 vdig vdig sg13_lv_pmos w=0.5u l=0.13u $ blocks phase s within a gate delay
xm_hin holdi ie1 vss vss sg13_lv_nmos w=0.2u l=5.5u $ slow fall sets the 3 ns non-overlap gap at ff_cold
xc_hi holdi vss cap_cmim w=5.9u l=5.9u $ 53 fF ramp load

.ends
