quantizer alone: three sar arrays, comparator, sar logic and clock generator converting known levels
.param tclk=312.5n tramp=2u tfirst={8.5*tclk} trel={11.5*tclk + 20n} tstop={58*tclk + 20n}
.option klu

* supplies and references ramp up from zero with reset held
vsup sup 0 pwl(0 0 {tramp} {vdd})
vdig0 dig0 0 pwl(0 0 {tramp} {vdig})
rsup sup vdd 0.5
rdig dig0 vdig 0.5
vrp0 rp0 0 pwl(0 0 {tramp} 0.93)
vrn0 rn0 0 pwl(0 0 {tramp} 0.27)
vcm0 cm0 0 pwl(0 0 {tramp} 0.6)
rrp rp0 vrefp 10
rrn rn0 vrefn 10
rcm cm0 vcm 10
vbsup bsup 0 pwl(0 0 {tramp} {vdd})
ibias bsup ibias pwl(0 0 {tramp} 10u)

* clock once the supplies are up; reset released 20 ns into a phase S
vclk clk0 0 pulse(0 {vdig} {tfirst} 0.5n 0.5n {tclk/2 - 0.5n} {tclk})
rclk clk0 clk 50
vrst rst0 0 pwl(0 0 {trel} 0 {trel + 1n} {vdig})
rrst rst0 rst_n 50

* integrator output in place of the opamp
* One level a clock, set 5 ns into phase I and converted in the phase S after it: the 16
* code centres and a quarter LSB either side of each of the 15 thresholds, in an order that
* jumps across the range. 300 ohm stands for the opamp's closed-loop output.
vwp wp0 0 pwl(
+ 0 0 2000n 0.6 3755.0n 0.6 3757.0n 0.292 4067.5n 0.292 4069.5n 0.545 4380.0n 0.545
+ 4382.0n 0.787 4692.5n 0.787 4694.5n 0.369 5005.0n 0.369 5007.0n 0.611 5317.5n 0.611
+ 5319.5n 0.864 5630.0n 0.864 5632.0n 0.435 5942.5n 0.435 5944.5n 0.688 6255.0n 0.688
+ 6257.0n 0.941 6567.5n 0.941 6569.5n 0.512 6880.0n 0.512 6882.0n 0.765 7192.5n 0.765
+ 7194.5n 0.336 7505.0n 0.336 7507.0n 0.589 7817.5n 0.589 7819.5n 0.831 8130.0n 0.831
+ 8132.0n 0.413 8442.5n 0.413 8444.5n 0.655 8755.0n 0.655 8757.0n 0.908 9067.5n 0.908
+ 9069.5n 0.479 9380.0n 0.479 9382.0n 0.732 9692.5n 0.732 9694.5n 0.303 10005.0n 0.303
+ 10007.0n 0.556 10317.5n 0.556 10319.5n 0.809 10630.0n 0.809 10632.0n 0.380 10942.5n 0.380
+ 10944.5n 0.633 11255.0n 0.633 11257.0n 0.875 11567.5n 0.875 11569.5n 0.457 11880.0n 0.457
+ 11882.0n 0.699 12192.5n 0.699 12194.5n 0.952 12505.0n 0.952 12507.0n 0.523 12817.5n 0.523
+ 12819.5n 0.776 13130.0n 0.776 13132.0n 0.347 13442.5n 0.347 13444.5n 0.600 13755.0n 0.600
+ 13757.0n 0.853 14067.5n 0.853 14069.5n 0.424 14380.0n 0.424 14382.0n 0.677 14692.5n 0.677
+ 14694.5n 0.919 15005.0n 0.919 15007.0n 0.501 15317.5n 0.501 15319.5n 0.743 15630.0n 0.743
+ 15632.0n 0.325 15942.5n 0.325 15944.5n 0.567 16255.0n 0.567 16257.0n 0.820 16567.5n 0.820
+ 16569.5n 0.391 16880.0n 0.391 16882.0n 0.644 17192.5n 0.644 17194.5n 0.897 17505.0n 0.897
+ 17507.0n 0.468 17817.5n 0.468 17819.5n 0.721)
vwn wn0 0 pwl(
+ 0 0 2000n 0.6 3755.0n 0.6 3757.0n 0.908 4067.5n 0.908 4069.5n 0.655 4380.0n 0.655
+ 4382.0n 0.413 4692.5n 0.413 4694.5n 0.831 5005.0n 0.831 5007.0n 0.589 5317.5n 0.589
+ 5319.5n 0.336 5630.0n 0.336 5632.0n 0.765 5942.5n 0.765 5944.5n 0.512 6255.0n 0.512
+ 6257.0n 0.259 6567.5n 0.259 6569.5n 0.688 6880.0n 0.688 6882.0n 0.435 7192.5n 0.435
+ 7194.5n 0.864 7505.0n 0.864 7507.0n 0.611 7817.5n 0.611 7819.5n 0.369 8130.0n 0.369
+ 8132.0n 0.787 8442.5n 0.787 8444.5n 0.545 8755.0n 0.545 8757.0n 0.292 9067.5n 0.292
+ 9069.5n 0.721 9380.0n 0.721 9382.0n 0.468 9692.5n 0.468 9694.5n 0.897 10005.0n 0.897
+ 10007.0n 0.644 10317.5n 0.644 10319.5n 0.391 10630.0n 0.391 10632.0n 0.820 10942.5n 0.820
+ 10944.5n 0.567 11255.0n 0.567 11257.0n 0.325 11567.5n 0.325 11569.5n 0.743 11880.0n 0.743
+ 11882.0n 0.501 12192.5n 0.501 12194.5n 0.248 12505.0n 0.248 12507.0n 0.677 12817.5n 0.677
+ 12819.5n 0.424 13130.0n 0.424 13132.0n 0.853 13442.5n 0.853 13444.5n 0.600 13755.0n 0.600
+ 13757.0n 0.347 14067.5n 0.347 14069.5n 0.776 14380.0n 0.776 14382.0n 0.523 14692.5n 0.523
+ 14694.5n 0.281 15005.0n 0.281 15007.0n 0.699 15317.5n 0.699 15319.5n 0.457 15630.0n 0.457
+ 15632.0n 0.875 15942.5n 0.875 15944.5n 0.633 16255.0n 0.633 16257.0n 0.380 16567.5n 0.380
+ 16569.5n 0.809 16880.0n 0.809 16882.0n 0.556 17192.5n 0.556 17194.5n 0.303 17505.0n 0.303
+ 17507.0n 0.732 17817.5n 0.732 17819.5n 0.479)
rwp wp0 outp 300
rwn wn0 outn 300

* summing nodes at vcmi, as the opamp's virtual ground holds them
esum sum0 0 vcmi 0 1
rsump sum0 sump 300
rsumn sum0 sumn 300

* timing and reset, as in luazero
xrst rst rst_n vdig 0 sg13g2_inv_2
xrstb rstb rst vdig 0 sg13g2_inv_2
xclkrn clkrn clk rst vdig 0 sg13g2_nor2_1
xclkr clkr clkrn vdig 0 sg13g2_inv_1
xclk clkr phs phsb phse phseb phi phib phie phieb vdig 0 luazero_clockgen
xbias ibias vcmi vbcomp vbp vbnc vdd 0 luazero_bias

* quantizer, as in luazero
xarra cinp cinn outp outn sump sumn y3 y2 y1 y0 code3 code2 code1 code0 s2 s2n trk_a trkb_a trke_a cmp_a dmp_a dsw_a
+ rst vrefp vrefn vcmi vdd vdig 0 luazero_sar_array
xarrb cinp cinn outp outn sump sumn y3 y2 y1 y0 code3 code2 code1 code0 s1 s1n trk_b trkb_b trke_b cmp_b dmp_b dsw_b
+ rst vrefp vrefn vcmi vdd vdig 0 luazero_sar_array
xarrc cinp cinn outp outn sump sumn y3 y2 y1 y0 code3 code2 code1 code0 s0 s0n trk_c trkb_c trke_c cmp_c dmp_c dsw_c
+ rst vrefp vrefn vcmi vdd vdig 0 luazero_sar_array
xcmp cinp cinn clkc cop con valid vbcomp vcmi phseb vdd 0 luazero_comparator
xlogic phs phsb phi phib phieb clkrn rst rst_n cop con valid clkc done
+ y3 y2 y1 y0 code3 code2 code1 code0 s0 s0n s1 s1n s2 s2n
+ trk_a trkb_a trke_a cmp_a dmp_a dsw_a
+ trk_b trkb_b trke_b cmp_b dmp_b dsw_b
+ trk_c trkb_c trke_c cmp_c dmp_c dsw_c vdig 0 luazero_sar_logic
xdecap vdd vdig vrefp vrefn vcm 0 luazero_decap

* wire loads of luazero
cw_sump sump 0 30f
cw_sumn sumn 0 30f
cw_outp outp 0 40f
cw_outn outn 0 40f
cw_cinp cinp 0 10f
cw_cinn cinn 0 10f
cw_rst rst 0 30f
cw_rstb rstb 0 20f
cw_clkrn clkrn 0 3f
cw_clkr clkr 0 5f
cw_cop cop 0 5f
cw_con con 0 5f
cw_valid valid 0 5f

.save v(rst_n) v(phs) v(done) v(y3) v(y2) v(y1) v(y0) v(outp) v(outn)
.control
tran 1n $&tstop 0 10n
rusage time
set wr_singlescale
set wr_vecnames
wrdata quantizer.txt v(rst_n) v(phs) v(done) v(y3) v(y2) v(y1) v(y0) v(outp) v(outn)
.endc
.csparam tstop={tstop}
.end
