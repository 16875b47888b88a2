.subckt luazero_clockgen clk phs phsb phse phseb phi phib phie phieb vdig vss

* input buffer
x_clkb clkb clk vdig vss sg13g2_inv_2 $ sharp edge into the gates and the delay line

* delay line, tapped after one cell and after three
* The early phases are gated by clkb and the last tap, the main phases by the two taps. There
* is no feedback from the outputs, so the cell holds no state. An edge of clk ends one phase
* family through clkb and the first tap and starts the other through the last tap, and the two
* families need opposite levels of d2b.
x_d1b d1b clkb vdig vss sg13g2_dlygate4sd3_1 $ early-phase lead, 0.27 ns at ff_cold
x_dl1 dl1 d1b vdig vss sg13g2_dlygate4sd3_1 $ two cells of non-overlap, 0.4 ns at ff_cold; each cell costs time points at both clock edges
x_d2b d2b dl1 vdig vss sg13g2_dlygate4sd3_1

* phase s
x_phse phse clkb d2b vdig vss sg13g2_nor2_2 $ drives its 60 fF load directly
x_phseb phseb phse vdig vss sg13g2_inv_4 $ 60 fF load
x_sm sm d1b d2b vdig vss sg13g2_nor2_2 $ drives the inv_8 input
x_phsb phsb sm vdig vss sg13g2_inv_8 $ 140 fF load and the phs driver
x_phs phs phsb vdig vss sg13g2_inv_8 $ 140 fF load

* phase i
* The extra inverter puts phi two stages behind phie, as phs is behind phse. Without it the
* lead of phie is one delay cell, under 0.3 ns at ff_cold.
x_ien ien clkb d2b vdig vss sg13g2_nand2_2 $ drives the inv_4 input
x_phie phie ien vdig vss sg13g2_inv_4 $ 60 fF load and the phieb driver
x_phieb phieb phie vdig vss sg13g2_inv_4 $ 60 fF load
x_im im d1b d2b vdig vss sg13g2_nand2_2 $ drives the inv_2 input
x_imb imb im vdig vss sg13g2_inv_2 $ drives the inv_8 input
x_phib phib imb vdig vss sg13g2_inv_8 $ 140 fF load and the phi driver
x_phi phi phib vdig vss sg13g2_inv_8 $ 140 fF load

* estimated wire loads
cw_phs phs vss 20f
cw_phsb phsb vss 20f
cw_phse phse vss 20f
cw_phseb phseb vss 20f
cw_phi phi vss 20f
cw_phib phib vss 20f
cw_phie phie vss 20f
cw_phieb phieb vss 20f
cw_clkb clkb vss 3f
cw_d1b d1b vss 3f
cw_dl1 dl1 vss 3f
cw_d2b d2b vss 3f
cw_sm sm vss 3f
cw_ien ien vss 3f
cw_im im vss 3f
cw_imb imb vss 3f

.ends
